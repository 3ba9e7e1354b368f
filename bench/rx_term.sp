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
.ac dec 20 1meg 100g

.meas ac term_ohm       find vm(pad) at=1meg
.meas ac zin_real       find vr(pad) at=8g
.meas ac zin_imag       find vi(pad) at=8g
.meas ac return_loss_db param='-10*log10(((zin_real-50)^2 + zin_imag^2)/((zin_real+50)^2 + zin_imag^2))'
.end
