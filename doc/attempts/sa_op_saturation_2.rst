sa_op_saturation, attempt 2: fourteen sizing sets
=================================================

Row: the input pair's drain at least 50 mV above its saturation edge, data lines at the precharge level, at ss_cold and fs_hot.

Changed: fourteen sets of input length (0.13 to 0.3 um), load size (4 to 30 um wide, 0.13 to 0.5 um long) and tail width (0.3 to 2 um), on the schematic slice.

Figure: every set negative at the precharge level, the best -81 mV at ss_cold and -145 mV at fs_hot; wider loads made it worse; unmet.

Source: design notes, section "Input pair out of saturation at the precharge level", item 2.
