channel bench
* -----------------------------------------------------------------------------
* channel.sp   package loss and single-bit pulse response
* -----------------------------------------------------------------------------

* =============================================================================
* source and terminations
* =============================================================================
* The 1 ps edges stand in for an ideal step, so the cursors belong to the
* package alone. The pulse is 1 UI wide at its 50 % points.
Vsrc   src  0  pulse(0 {vdd} 100p 1p 1p {1n/gbps-1p} 10n) ac 2
Rsrc   src  txv  50
Rtxa   txa  0    50
Rtxb   txb  0    50

Xpackage txv txa txb rxv rxa rxb package

Rrxv   rxv  0    50
Rrxa   rxa  0    50
Rrxb   rxb  0    50

* =============================================================================
* analyses
* =============================================================================
* A control block is used because .meas cannot sample at a time measured in
* the same run, and the cursors sit at the peak time plus whole UIs.
.control
ac lin 400 0.125G 50G
let s21_db = db(v(rxv))
meas ac s21_4g  find s21_db at=4G
meas ac s21_8g  find s21_db at=8G
meas ac s21_16g find s21_db at=16G
let loss_4g_db  = -s21_4g
let loss_8g_db  = -s21_8g
let loss_16g_db = -s21_16g
echo "loss_4g_db = $&loss_4g_db"
echo "loss_8g_db = $&loss_8g_db"
echo "loss_16g_db = $&loss_16g_db"

tran 0.5p 2n
meas tran v_top    max v(src)
let v_half = v_top/2
meas tran t_launch when v(src)=$&v_half rise=1
meas tran t_end    when v(src)=$&v_half fall=1
meas tran v_peak   max v(rxv)
meas tran t_peak   max_at v(rxv)
let ui = t_end - t_launch
let t_pre = t_peak - ui
let t_h1  = t_peak + ui
let t_h2  = t_peak + 2*ui
meas tran v_pre find v(rxv) at=$&t_pre
meas tran v_h1  find v(rxv) at=$&t_h1
meas tran v_h2  find v(rxv) at=$&t_h2

let far_a  = abs(v(rxa))
let far_b  = abs(v(rxb))
let near_a = abs(v(txa))
meas tran v_far_a  max far_a
meas tran v_far_b  max far_b
meas tran v_near_a max near_a
meas tran v_launch max v(txv)

let c0_mv    = 1000*v_peak
let h1_mv    = 1000*v_h1
let h2_mv    = 1000*v_h2
let pre1_mv  = 1000*v_pre
let delay_ps = 1e12*(t_peak - t_launch - ui/2)
let v_far = v_far_a
if v_far_b > v_far_a
  let v_far = v_far_b
end
let fext_pct = 100*v_far/v_peak
let next_pct = 100*v_near_a/v_launch

echo "c0_mv = $&c0_mv"
echo "h1_mv = $&h1_mv"
echo "h2_mv = $&h2_mv"
echo "pre1_mv = $&pre1_mv"
echo "delay_ps = $&delay_ps"
echo "fext_pct = $&fext_pct"
echo "next_pct = $&next_pct"
.endc

.end
