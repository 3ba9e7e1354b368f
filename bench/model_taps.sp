model string tap bench
* -----------------------------------------------------------------------------
* model_taps.sp   resistor string tap voltages at the operating point
* -----------------------------------------------------------------------------

Vdd      vdd_rx   0   {vdd}
Vss      vss      0   0
Vhi      hi       0   {vdd}

* every selector on tap 20 (010100), the string loaded by all five
Xvref    vss hi vss hi vss vss
+        vss hi vss hi vss vss
+        vss hi vss hi vss vss
+        vss hi vss hi vss vss
+        vss hi vss hi vss vss
+        v11 v10 v01 v00 vmon vdd_rx vss
+        rx_vref

.op
.end
