# Bedeye design failures

Each entry gives what failed, its cause and the fix. Figures come from the schematic unless an entry says
otherwise.

## 1 Transmitter

1. **Retiming windows of tx_ser41.** The first cut opened the mux windows 2 UI after the ck2 launch, which
   left about 0.5 UI of setup at ss, because q changes 60 to 90 ps after ck4_0. The windows were moved one
   UI later, with two- and three-latch chains for q2 and q3.
2. **Duty error of the clock lane.** The four-high mux stack fell at a speed that depended on which input
   switched, so the 1010 pattern carried 3.3 ps of duty error. Two stacks in reverse order and a larger
   pull-up brought it to 0.3 ps (tx_ser41 bench, tt).
3. **Driver resistance.** A 340-fin pull-up gave 58 ohm. It now has 460 fins and gives 48 ohm at tt. At ss
   the high side is 60 ohm, outside the 50 ohm +-10 % that is stated at tt only.
4. **Word timing.** A word change at F - 2 UI (F the first ck4_0 edge after reset) left about 1 UI of hold
   at ss, because ck2 trails ck4_0 by 40 to 55 ps. The word now changes at F - 1 UI.
5. **Operating point of tx_drv.** The operating point flagged a singular matrix at the thermal nodes of the
   large output switches at ff. `.option noopiter` in the decks that contain tx_drv removes it.

## 2 Package

1. **Skin-effect fit.** Fitting from 50 MHz made the bulk inductance of a section negative, because the
   fitted internal inductance exceeded the section's own. The fit now starts at 0.3 GHz, and the bulk
   inductance is reduced only by the internal inductance at 8 GHz.
2. **Inverse FFT grid.** An inverse FFT truncated at 50 GHz erred by 5 % at the corner of the ideal RC test
   pulse. The known-answer test uses a 400 GHz grid; the package rolls off enough for 50 GHz.

## 3 Lane

1. **Operating point of the whole lane.** The operating point of the 2691-transistor lane did not converge
   (gmin and source stepping both failed, after 10 CPU minutes with the default solver). The RX clock path
   alone fails in the same way, while the transmitter, the package and the RX bit converge. The lane now
   starts without an operating point (`uic`) from a 200 ps ramp of both board supplies, with every static
   code rising with the supply, and KLU, which cut a Newton iteration of the lane from 0.6 s to 36 ms.
2. **Threshold lines at start-up.** From 0 V the 0.5 pF threshold lines charge through the tap tree for
   several nanoseconds (48 mV of 210 mV after 2.3 ns). They now start at their tap voltages by `.ic`.
