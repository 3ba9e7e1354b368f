* -----------------------------------------------------------------------------
* pdn.sp   bump and grid supply of one die
* -----------------------------------------------------------------------------

* The bumps of each rail are identical and uncoupled, so they are lumped as
* one R-L of value/bumps. Grid R stays nominal at every corner, and only the
* decap scales.
* A non-zero tramp ramps the board supply from 0 V, for runs that start
* without an operating point (uic).
.subckt pdn vdd_die vss_die bumps=6 tramp=0
.param r_bump=40m l_bump=0.15n r_grid=0.1 c_decap=160p r_decap=50m

* board supply
Vboard  vdd_board 0  pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1p)} {vdd})

* bumps
Rbump_vdd  vdd_board  vdd_ball  {r_bump/bumps}
Lbump_vdd  vdd_ball   vdd_bump  {l_bump/bumps}
Rbump_vss  0          vss_ball  {r_bump/bumps}
Lbump_vss  vss_ball   vss_bump  {l_bump/bumps}

* on-die grid
Rgrid_vdd  vdd_bump   vdd_die   {r_grid}
Rgrid_vss  vss_bump   vss_die   {r_grid}

* decap
Rdecap     vdd_die    decap     {r_decap}
Cdecap     decap      vss_die   {c_decap*cscale}
.ends pdn
