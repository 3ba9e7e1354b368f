rx_term bench
* -----------------------------------------------------------------------------
* rx_term.sp   termination resistance and pad match at 8 GHz
* -----------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* -----------------------------------------------------------------------------
* termination with the pad load
* -----------------------------------------------------------------------------
Xterm  pad vdd 0 rx_term
Xpad   pad pad_esd
Iprobe 0 pad dc 0 ac 1

* -----------------------------------------------------------------------------
* analysis
* -----------------------------------------------------------------------------
* Batch .meas does not take the magnitude and parts of a complex node voltage,
* so the impedance is read in a control block.
.control
ac dec 20 1meg 100g
let zin_mag  = mag(v(pad))
let zin_real = real(v(pad))
let zin_imag = imag(v(pad))
meas ac term_ohm find zin_mag at=1meg
meas ac real_8g  find zin_real at=8g
meas ac imag_8g  find zin_imag at=8g
let return_loss_db = -10*log10(((real_8g - 50)^2 + imag_8g^2)/((real_8g + 50)^2 + imag_8g^2))
print return_loss_db
.endc
.end
