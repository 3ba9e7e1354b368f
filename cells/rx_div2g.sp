* -----------------------------------------------------------------------------
* rx_div2g.sp   4 GHz to 2 GHz divider from p0
* -----------------------------------------------------------------------------

.subckt rx_div2g p0 rst_n c2 c2b vdd vss

* ------------------------------------------------------------ local clock and reset
Nkp        p0b      p0       vdd      vdd  pmos_rvt l=20n nfin=3  $ master and slave clock
Nkn        p0b      p0       vss      vss  nmos_rvt l=20n nfin=2  $ master and slave clock
Nrp        rst      rst_n    vdd      vdd  pmos_rvt l=20n nfin=1  $ reset inverter
Nrn        rst      rst_n    vss      vss  nmos_rvt l=20n nfin=1  $ reset inverter

* ------------------------------------------------------------ master, open while p0 is low
* Reset clears the master directly, because the divider ahead holds p0 high in
* reset and the master is then closed.
Nmkap      mq       mqb      vdd      vdd  pmos_rvt l=20n nfin=1  $ keeper
Nmkan      mq       mqb      vss      vss  nmos_rvt l=20n nfin=1  $ keeper
Nmkbp      mqb      mq       vdd      vdd  pmos_rvt l=20n nfin=1  $ keeper
Nmkbn      mqb      mq       vss      vss  nmos_rvt l=20n nfin=1  $ keeper
Nmsc       mqb      p0b      ms       vss  nmos_rvt l=20n nfin=2  $ set stack beats keeper
Nmsd       ms       sqb      vss      vss  nmos_rvt l=20n nfin=2  $ set stack beats keeper
Nmrc       mq       p0b      mr       vss  nmos_rvt l=20n nfin=2  $ clear stack beats keeper
Nmrd       mr       sq       vss      vss  nmos_rvt l=20n nfin=2  $ clear stack beats keeper
Nmf        mq       rst      vss      vss  nmos_rvt l=20n nfin=2  $ reset clear

* ------------------------------------------------------------ slave, open while p0 is high
* Clocked inverters drive both edges, so c2 and c2b switch together.
Nsqpd      squ      mqb      vdd      vdd  pmos_rvt l=20n nfin=3  $ clocked inverter
Nsqpc      sq       p0b      squ      vdd  pmos_rvt l=20n nfin=3  $ clocked inverter
Nsqnc      sq       p0       sqw      vss  nmos_rvt l=20n nfin=2  $ clocked inverter
Nsqnd      sqw      mqb      vss      vss  nmos_rvt l=20n nfin=2  $ clocked inverter
Nsqbpd     sqbu     mq       vdd      vdd  pmos_rvt l=20n nfin=3  $ clocked inverter
Nsqbpc     sqb      p0b      sqbu     vdd  pmos_rvt l=20n nfin=3  $ clocked inverter
Nsqbnc     sqb      p0       sqbw     vss  nmos_rvt l=20n nfin=2  $ clocked inverter
Nsqbnd     sqbw     mq       vss      vss  nmos_rvt l=20n nfin=2  $ clocked inverter
Nskap      sq       sqb      vdd      vdd  pmos_rvt l=20n nfin=1  $ keeper
Nskan      sq       sqb      vss      vss  nmos_rvt l=20n nfin=1  $ keeper
Nskbp      sqb      sq       vdd      vdd  pmos_rvt l=20n nfin=1  $ keeper
Nskbn      sqb      sq       vss      vss  nmos_rvt l=20n nfin=1  $ keeper

* ------------------------------------------------------------ output drivers
Nop        c2       sqb      vdd      vdd  pmos_rvt l=20n nfin=6  $ tree input load
Non        c2       sqb      vss      vss  nmos_rvt l=20n nfin=4  $ tree input load
Nobp       c2b      sq       vdd      vdd  pmos_rvt l=20n nfin=6  $ tree input load
Nobn       c2b      sq       vss      vss  nmos_rvt l=20n nfin=4  $ tree input load

* ------------------------------------------------------------ wire loads
Cw_p0b      p0b      vss {0.15f*wire_scale}
Cw_rst      rst      vss {0.15f*wire_scale}
Cw_mq       mq       vss {0.15f*wire_scale}
Cw_mqb      mqb      vss {0.15f*wire_scale}
Cw_ms       ms       vss {0.15f*wire_scale}
Cw_mr       mr       vss {0.15f*wire_scale}
Cw_squ      squ      vss {0.15f*wire_scale}
Cw_sqw      sqw      vss {0.15f*wire_scale}
Cw_sqbu     sqbu     vss {0.15f*wire_scale}
Cw_sqbw     sqbw     vss {0.15f*wire_scale}
Cw_sq       sq       vss {0.15f*wire_scale}
Cw_sqb      sqb      vss {0.15f*wire_scale}
Cw_c2       c2       vss {0.15f*wire_scale}
Cw_c2b      c2b      vss {0.15f*wire_scale}

.ends rx_div2g
