sa_op_saturation, attempt 3: kept sizes, schematic and drawn pair
=================================================================

Row: the input pair's drain at least 50 mV above its saturation edge, data lines at the precharge level, at ss_cold and fs_hot.

Changed: the kept sizes (inputs 15.4/0.13 um, loads 13/0.16 um, tails 0.3/0.5 um) on the schematic slice, then the pair redrawn with the inputs halved to 7.7/0.13 um and simulated from its extraction.

Figure: -81 mV at ss_cold and -149 mV at fs_hot on the schematic; -40.2 and -109.0 mV on the extracted pair (sa_op in the whole run of commit 1f9a8ce, which has the mirror gates' pull-up); unmet. At VDD - 0.25 V, the level after the tail kick, the row sa_op_saturation_low is met (184.3 and 96.8 mV in the same run).

Source: design notes, sections "Input pair out of saturation at the precharge level", item 3, and "Topology kept for the drawn slice", which gives the reasons for keeping the current-mirror first stage.
