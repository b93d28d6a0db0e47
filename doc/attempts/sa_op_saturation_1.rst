sa_op_saturation, attempt 1: sizing sweep of the first cut
==========================================================

Row: the input pair's drain at least 50 mV above its saturation edge, data lines at the precharge level, at ss_cold and fs_hot.

Changed: the first stage of circuit/igurin_sense_amp.sp swept about inputs 15.4/0.13 um, loads 8/0.25 um and tails 1/0.5 um, on the schematic slice.

Figure: -0.09 to -0.21 V at ss_cold and -0.15 to -0.24 V at fs_hot over the sweep; unmet.

Source: design notes, section "Input pair out of saturation at the precharge level", item 1. With the data lines at VDD the drain-source voltage is the NMOS gate-source voltage less the PMOS source-gate voltage, which are about equal in this kit, so sizing moves the margin little.
