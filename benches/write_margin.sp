igurin write margin through the write driver, write pass gate and a loaded bitline
.include circuit/igurin_array.sp
.include circuit/igurin_precharge.sp
.include circuit/igurin_column_mux.sp
.include circuit/igurin_write_driver.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* array, cell row 15 column 0 is written
* columns 2 to 15 sit at their precharge level and rows other than 15 stay off
xarray vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl1 bl0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd blb1 blb0
+ wl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 igurin_array

* write path of one bit
xprecharge0 bl0 blb0 pchb vdd igurin_precharge
xprecharge1 bl1 blb1 pchb vdd igurin_precharge
xmux bl0 blb0 bl1 blb1 vdd vdd 0 wsel0 vdd vdd wd wdb vdd 0 igurin_column_mux
xdriver din wen wd wdb vdd 0 igurin_write_driver

* control through kit buffers
* two write cycles with the shortest access pulse, 1.5 ns, writing 1 then 0
vact act_in 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 5n 0 5.05n {vdd} 6.5n {vdd} 6.55n 0)
vwl wl_in 0 pwl(0 0 1.2n 0 1.25n {vdd} 2.7n {vdd} 2.75n 0 5.2n 0 5.25n {vdd} 6.7n {vdd} 6.75n 0)
vdin din_in 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
xbuf_pchb pchb act_in vdd 0 sg13g2_buf_1
xbuf_wen wen act_in vdd 0 sg13g2_buf_1
xbuf_wsel wsel0 act_in vdd 0 sg13g2_buf_1
xbuf_din din din_in vdd 0 sg13g2_buf_1
xbuf_wl wl15 wl_in vdd 0 sg13g2_buf_4

* cell states, written cell holding 0 and the rest of its column holding 0
.ic v(xarray.xrow15_col0_q)=0 v(xarray.xrow15_col0_qb)={vdd}
.ic v(xarray.xrow0_col0_q)=0 v(xarray.xrow0_col0_qb)={vdd} v(xarray.xrow1_col0_q)=0 v(xarray.xrow1_col0_qb)={vdd}
.ic v(xarray.xrow2_col0_q)=0 v(xarray.xrow2_col0_qb)={vdd} v(xarray.xrow3_col0_q)=0 v(xarray.xrow3_col0_qb)={vdd}
.ic v(xarray.xrow4_col0_q)=0 v(xarray.xrow4_col0_qb)={vdd} v(xarray.xrow5_col0_q)=0 v(xarray.xrow5_col0_qb)={vdd}
.ic v(xarray.xrow6_col0_q)=0 v(xarray.xrow6_col0_qb)={vdd} v(xarray.xrow7_col0_q)=0 v(xarray.xrow7_col0_qb)={vdd}
.ic v(xarray.xrow8_col0_q)=0 v(xarray.xrow8_col0_qb)={vdd} v(xarray.xrow9_col0_q)=0 v(xarray.xrow9_col0_qb)={vdd}
.ic v(xarray.xrow10_col0_q)=0 v(xarray.xrow10_col0_qb)={vdd} v(xarray.xrow11_col0_q)=0 v(xarray.xrow11_col0_qb)={vdd}
.ic v(xarray.xrow12_col0_q)=0 v(xarray.xrow12_col0_qb)={vdd} v(xarray.xrow13_col0_q)=0 v(xarray.xrow13_col0_qb)={vdd}
.ic v(xarray.xrow14_col0_q)=0 v(xarray.xrow14_col0_qb)={vdd}

.save v(wl15) v(half) v(xarray.xrow15_col0_q) v(xarray.xrow15_col0_qb)
.tran 5p 8n 0 20p

.control
run
meas tran wl_rise_1 when v(wl15)=v(half) rise=1
meas tran flip_1 when v(xarray.xrow15_col0_q)=v(xarray.xrow15_col0_qb) cross=1
meas tran wl_rise_0 when v(wl15)=v(half) rise=2
meas tran flip_0 when v(xarray.xrow15_col0_q)=v(xarray.xrow15_col0_qb) cross=2
let write_1_ns = (flip_1 - wl_rise_1) * 1e9
let write_0_ns = (flip_0 - wl_rise_0) * 1e9
let write_flip_ns = write_1_ns
if write_0_ns > write_1_ns
  let write_flip_ns = write_0_ns
end
print write_1_ns write_0_ns write_flip_ns
rusage
.endc
.end
