* ------------------------------------------------------------------------------
* ocotillo_pa.spice : class-E PA macro, top netlist
* ------------------------------------------------------------------------------
* Wire loads are estimates for the drawn macro and go once it is extracted.

.subckt ocotillo_pa rf_in en sleep trim0 trim1 trim2 drain vdd_buf vdd_drv vss

* blocks
Xbuffer  rf_in   carrier  vdd_buf  vss                pa_buffer
Xdriver  carrier en       sleep    gate    damp     vdd_drv  vss  pa_driver
Xclamp   gate    sleep    vss                         pa_clamp
Xswitch  drain   gate     damp     vss                pa_switch
Xtrim    drain   trim0    trim1    trim2   vss        pa_trim

* wire loads
Cw_rf       rf_in    vss  5f    $ pin to buffer
Cw_carrier  carrier  vss  4f    $ buffer to NAND3
Cw_en       en       vss  5f    $ pin to NAND3
Cw_sleep    sleep    vss  8f    $ pin to NAND3 and clamp
Cw_gate     gate     vss  20f   $ wide strap over the switch fingers
Cw_damp     damp     vss  5f    $ NOR2 to damper gate
Cw_drain    drain    vss  15f   $ switch, trim bank and pin
Cw_trim0    trim0    vss  5f    $ pin to bank
Cw_trim1    trim1    vss  5f    $ pin to bank
Cw_trim2    trim2    vss  5f    $ pin to bank

.ends
