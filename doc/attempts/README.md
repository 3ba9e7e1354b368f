# Design attempts not taken

The patches below hold three reworks that were built and measured but not taken into the lane, so that a later
pass can start from them. Each applies with `git apply` to the tree it was made on (the first two to the first
lane, before the training logic, the third to commit 3ac9e07), and its results are in doc/failures.md.

| Patch | Contents | Why it was not taken |
|---|---|---|
| slicer_symmetric_trim.patch | rx_slicer with switched capacitors on both drain nodes and input neutralisation, rx_calsw as a transmission gate, a centre-fed star bus in lane/hier.py, the seventeen-slicer bus deck and the fixed-seed offset bench (scripts/offset.py) with its tests | steps over 4.5 mV, clk to q 51 and 78 ps at ss, 9.82 mV worst trimmed offset at tt in 43 CPU minutes (failures 3.20) |
| rx_dly_thermometer.patch | rx_dly with a 31-line fine and a 12-unit coarse thermometer, its table and code-step decks, and the rx_ckbuf deck driven by the clock lane | ck8 dies at the heavy codes at ss, and the table costs 460 to 700 CPU s a corner (failures 3.15) |
| calsw_matched_path.patch | rx_calsw whose calibration path copies the pad path (a 144-fin twin of the pad switch into 120 fF and 25 Ω on a 2 pF reservoir refilled from vmon), the offset bench's start values for its nodes, and the rx_calsw bench on the 148-unit string with a 300 ns settling run | the worst trimmed offset stays a 24 mV bound with 54 to 90 searches at code 63, and the bus takes up to 225 ns to settle when cal rises, which needs a wait of its own in the logic (failures 3.31) |
