* ------------------------------------------------------------------------------
* ocotillo_pa.spice : class-E PA macro, top netlist
* ------------------------------------------------------------------------------
* The wiring between blocks is drawn in layout/ocotillo_pa.tcl and comes from
* the macro's extraction, so this netlist holds no estimated wire loads.

.subckt ocotillo_pa rf_in en sleep trim0 trim1 trim2 drain vdd_buf vdd_drv vss

* blocks
Xbuffer  rf_in    sleep    carrier  vdd_buf  vss              pa_buffer
Xdriver  carrier  en       sleep    gate   damp    vdd_drv  vss  pa_driver
Xclamp   gate     sleep    vss                               pa_clamp
Xswitch  drain    gate     damp     vss                      pa_switch
Xtrim    drain    trim0    trim1    trim2  vdd_drv  vss      pa_trim

.ends
