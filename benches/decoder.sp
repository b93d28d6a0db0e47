row decoder stepping through all sixteen addresses with wordline loads
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* address pins through kit buffers and input latches held open
va1 a1_src 0 pwl(0 0 5.2n 0 5.25n {vdd} 10.2n {vdd} 10.25n 0 15.2n 0 15.25n {vdd} 20.2n {vdd} 20.25n 0 25.2n 0 25.25n {vdd} 30.2n {vdd} 30.25n 0 35.2n 0 35.25n {vdd} 40.2n {vdd} 40.25n 0 45.2n 0 45.25n {vdd} 50.2n {vdd} 50.25n 0 55.2n 0 55.25n {vdd} 60.2n {vdd} 60.25n 0 65.2n 0 65.25n {vdd} 70.2n {vdd} 70.25n 0 75.2n 0 75.25n {vdd})
va2 a2_src 0 pwl(0 0 10.2n 0 10.25n {vdd} 20.2n {vdd} 20.25n 0 30.2n 0 30.25n {vdd} 40.2n {vdd} 40.25n 0 50.2n 0 50.25n {vdd} 60.2n {vdd} 60.25n 0 70.2n 0 70.25n {vdd})
va3 a3_src 0 pwl(0 0 20.2n 0 20.25n {vdd} 40.2n {vdd} 40.25n 0 60.2n 0 60.25n {vdd})
va4 a4_src 0 pwl(0 0 40.2n 0 40.25n {vdd})
xba1 a1_pin a1_src vdd vss sg13g2_buf_1
xba2 a2_pin a2_src vdd vss sg13g2_buf_1
xba3 a3_pin a3_src vdd vss sg13g2_buf_1
xba4 a4_pin a4_src vdd vss sg13g2_buf_1
xla1 a1_pin vdd a1 ab1 vdd vss igurin_input_latch
xla2 a2_pin vdd a2 ab2 vdd vss igurin_input_latch
xla3 a3_pin vdd a3 ab3 vdd vss igurin_input_latch
xla4 a4_pin vdd a4 ab4 vdd vss igurin_input_latch

* wordline enable, one pulse an address
vwlen wlen_src 0 pwl(0 0 2n 0 2.05n {vdd} 4.5n {vdd} 4.55n 0 7n 0 7.05n {vdd} 9.5n {vdd} 9.55n 0 12n 0 12.05n {vdd} 14.5n {vdd} 14.55n 0 17n 0 17.05n {vdd} 19.5n {vdd} 19.55n 0 22n 0 22.05n {vdd} 24.5n {vdd} 24.55n 0 27n 0 27.05n {vdd} 29.5n {vdd} 29.55n 0 32n 0 32.05n {vdd} 34.5n {vdd} 34.55n 0 37n 0 37.05n {vdd} 39.5n {vdd} 39.55n 0 42n 0 42.05n {vdd} 44.5n {vdd} 44.55n 0 47n 0 47.05n {vdd} 49.5n {vdd} 49.55n 0 52n 0 52.05n {vdd} 54.5n {vdd} 54.55n 0 57n 0 57.05n {vdd} 59.5n {vdd} 59.55n 0 62n 0 62.05n {vdd} 64.5n {vdd} 64.55n 0 67n 0 67.05n {vdd} 69.5n {vdd} 69.55n 0 72n 0 72.05n {vdd} 74.5n {vdd} 74.55n 0 77n 0 77.05n {vdd} 79.5n {vdd} 79.55n 0)
xbwlen wlen wlen_src vdd vss sg13g2_buf_4
cwlen wlen 0 10f

xdec a4 a3 a2 a1 ab4 ab3 ab2 ab1 wlen wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 vdd vss igurin_row_decoder

* each wordline carries sixteen cells and 10 fF of wire
.subckt row WL VDD VSS
xc0 VDD VDD WL VDD VSS igurin_bitcell
xc1 VDD VDD WL VDD VSS igurin_bitcell
xc2 VDD VDD WL VDD VSS igurin_bitcell
xc3 VDD VDD WL VDD VSS igurin_bitcell
xc4 VDD VDD WL VDD VSS igurin_bitcell
xc5 VDD VDD WL VDD VSS igurin_bitcell
xc6 VDD VDD WL VDD VSS igurin_bitcell
xc7 VDD VDD WL VDD VSS igurin_bitcell
xc8 VDD VDD WL VDD VSS igurin_bitcell
xc9 VDD VDD WL VDD VSS igurin_bitcell
xc10 VDD VDD WL VDD VSS igurin_bitcell
xc11 VDD VDD WL VDD VSS igurin_bitcell
xc12 VDD VDD WL VDD VSS igurin_bitcell
xc13 VDD VDD WL VDD VSS igurin_bitcell
xc14 VDD VDD WL VDD VSS igurin_bitcell
xc15 VDD VDD WL VDD VSS igurin_bitcell
cwire WL VSS 10f
.ends
xrow0 wl0 vdd vss row
xrow1 wl1 vdd vss row
xrow2 wl2 vdd vss row
xrow3 wl3 vdd vss row
xrow4 wl4 vdd vss row
xrow5 wl5 vdd vss row
xrow6 wl6 vdd vss row
xrow7 wl7 vdd vss row
xrow8 wl8 vdd vss row
xrow9 wl9 vdd vss row
xrow10 wl10 vdd vss row
xrow11 wl11 vdd vss row
xrow12 wl12 vdd vss row
xrow13 wl13 vdd vss row
xrow14 wl14 vdd vss row
xrow15 wl15 vdd vss row

* cells start written, alternately 0 and 1
.ic v(xrow0.xc0.q)=0 v(xrow0.xc0.qb)={vdd} v(xrow0.xc1.q)={vdd} v(xrow0.xc1.qb)=0 v(xrow0.xc2.q)=0 v(xrow0.xc2.qb)={vdd} v(xrow0.xc3.q)={vdd} v(xrow0.xc3.qb)=0 v(xrow0.xc4.q)=0 v(xrow0.xc4.qb)={vdd} v(xrow0.xc5.q)={vdd} v(xrow0.xc5.qb)=0 v(xrow0.xc6.q)=0 v(xrow0.xc6.qb)={vdd} v(xrow0.xc7.q)={vdd} v(xrow0.xc7.qb)=0 v(xrow0.xc8.q)=0 v(xrow0.xc8.qb)={vdd} v(xrow0.xc9.q)={vdd} v(xrow0.xc9.qb)=0 v(xrow0.xc10.q)=0 v(xrow0.xc10.qb)={vdd} v(xrow0.xc11.q)={vdd} v(xrow0.xc11.qb)=0 v(xrow0.xc12.q)=0 v(xrow0.xc12.qb)={vdd} v(xrow0.xc13.q)={vdd} v(xrow0.xc13.qb)=0 v(xrow0.xc14.q)=0 v(xrow0.xc14.qb)={vdd} v(xrow0.xc15.q)={vdd} v(xrow0.xc15.qb)=0
.ic v(xrow1.xc0.q)={vdd} v(xrow1.xc0.qb)=0 v(xrow1.xc1.q)=0 v(xrow1.xc1.qb)={vdd} v(xrow1.xc2.q)={vdd} v(xrow1.xc2.qb)=0 v(xrow1.xc3.q)=0 v(xrow1.xc3.qb)={vdd} v(xrow1.xc4.q)={vdd} v(xrow1.xc4.qb)=0 v(xrow1.xc5.q)=0 v(xrow1.xc5.qb)={vdd} v(xrow1.xc6.q)={vdd} v(xrow1.xc6.qb)=0 v(xrow1.xc7.q)=0 v(xrow1.xc7.qb)={vdd} v(xrow1.xc8.q)={vdd} v(xrow1.xc8.qb)=0 v(xrow1.xc9.q)=0 v(xrow1.xc9.qb)={vdd} v(xrow1.xc10.q)={vdd} v(xrow1.xc10.qb)=0 v(xrow1.xc11.q)=0 v(xrow1.xc11.qb)={vdd} v(xrow1.xc12.q)={vdd} v(xrow1.xc12.qb)=0 v(xrow1.xc13.q)=0 v(xrow1.xc13.qb)={vdd} v(xrow1.xc14.q)={vdd} v(xrow1.xc14.qb)=0 v(xrow1.xc15.q)=0 v(xrow1.xc15.qb)={vdd}
.ic v(xrow2.xc0.q)=0 v(xrow2.xc0.qb)={vdd} v(xrow2.xc1.q)={vdd} v(xrow2.xc1.qb)=0 v(xrow2.xc2.q)=0 v(xrow2.xc2.qb)={vdd} v(xrow2.xc3.q)={vdd} v(xrow2.xc3.qb)=0 v(xrow2.xc4.q)=0 v(xrow2.xc4.qb)={vdd} v(xrow2.xc5.q)={vdd} v(xrow2.xc5.qb)=0 v(xrow2.xc6.q)=0 v(xrow2.xc6.qb)={vdd} v(xrow2.xc7.q)={vdd} v(xrow2.xc7.qb)=0 v(xrow2.xc8.q)=0 v(xrow2.xc8.qb)={vdd} v(xrow2.xc9.q)={vdd} v(xrow2.xc9.qb)=0 v(xrow2.xc10.q)=0 v(xrow2.xc10.qb)={vdd} v(xrow2.xc11.q)={vdd} v(xrow2.xc11.qb)=0 v(xrow2.xc12.q)=0 v(xrow2.xc12.qb)={vdd} v(xrow2.xc13.q)={vdd} v(xrow2.xc13.qb)=0 v(xrow2.xc14.q)=0 v(xrow2.xc14.qb)={vdd} v(xrow2.xc15.q)={vdd} v(xrow2.xc15.qb)=0
.ic v(xrow3.xc0.q)={vdd} v(xrow3.xc0.qb)=0 v(xrow3.xc1.q)=0 v(xrow3.xc1.qb)={vdd} v(xrow3.xc2.q)={vdd} v(xrow3.xc2.qb)=0 v(xrow3.xc3.q)=0 v(xrow3.xc3.qb)={vdd} v(xrow3.xc4.q)={vdd} v(xrow3.xc4.qb)=0 v(xrow3.xc5.q)=0 v(xrow3.xc5.qb)={vdd} v(xrow3.xc6.q)={vdd} v(xrow3.xc6.qb)=0 v(xrow3.xc7.q)=0 v(xrow3.xc7.qb)={vdd} v(xrow3.xc8.q)={vdd} v(xrow3.xc8.qb)=0 v(xrow3.xc9.q)=0 v(xrow3.xc9.qb)={vdd} v(xrow3.xc10.q)={vdd} v(xrow3.xc10.qb)=0 v(xrow3.xc11.q)=0 v(xrow3.xc11.qb)={vdd} v(xrow3.xc12.q)={vdd} v(xrow3.xc12.qb)=0 v(xrow3.xc13.q)=0 v(xrow3.xc13.qb)={vdd} v(xrow3.xc14.q)={vdd} v(xrow3.xc14.qb)=0 v(xrow3.xc15.q)=0 v(xrow3.xc15.qb)={vdd}
.ic v(xrow4.xc0.q)=0 v(xrow4.xc0.qb)={vdd} v(xrow4.xc1.q)={vdd} v(xrow4.xc1.qb)=0 v(xrow4.xc2.q)=0 v(xrow4.xc2.qb)={vdd} v(xrow4.xc3.q)={vdd} v(xrow4.xc3.qb)=0 v(xrow4.xc4.q)=0 v(xrow4.xc4.qb)={vdd} v(xrow4.xc5.q)={vdd} v(xrow4.xc5.qb)=0 v(xrow4.xc6.q)=0 v(xrow4.xc6.qb)={vdd} v(xrow4.xc7.q)={vdd} v(xrow4.xc7.qb)=0 v(xrow4.xc8.q)=0 v(xrow4.xc8.qb)={vdd} v(xrow4.xc9.q)={vdd} v(xrow4.xc9.qb)=0 v(xrow4.xc10.q)=0 v(xrow4.xc10.qb)={vdd} v(xrow4.xc11.q)={vdd} v(xrow4.xc11.qb)=0 v(xrow4.xc12.q)=0 v(xrow4.xc12.qb)={vdd} v(xrow4.xc13.q)={vdd} v(xrow4.xc13.qb)=0 v(xrow4.xc14.q)=0 v(xrow4.xc14.qb)={vdd} v(xrow4.xc15.q)={vdd} v(xrow4.xc15.qb)=0
.ic v(xrow5.xc0.q)={vdd} v(xrow5.xc0.qb)=0 v(xrow5.xc1.q)=0 v(xrow5.xc1.qb)={vdd} v(xrow5.xc2.q)={vdd} v(xrow5.xc2.qb)=0 v(xrow5.xc3.q)=0 v(xrow5.xc3.qb)={vdd} v(xrow5.xc4.q)={vdd} v(xrow5.xc4.qb)=0 v(xrow5.xc5.q)=0 v(xrow5.xc5.qb)={vdd} v(xrow5.xc6.q)={vdd} v(xrow5.xc6.qb)=0 v(xrow5.xc7.q)=0 v(xrow5.xc7.qb)={vdd} v(xrow5.xc8.q)={vdd} v(xrow5.xc8.qb)=0 v(xrow5.xc9.q)=0 v(xrow5.xc9.qb)={vdd} v(xrow5.xc10.q)={vdd} v(xrow5.xc10.qb)=0 v(xrow5.xc11.q)=0 v(xrow5.xc11.qb)={vdd} v(xrow5.xc12.q)={vdd} v(xrow5.xc12.qb)=0 v(xrow5.xc13.q)=0 v(xrow5.xc13.qb)={vdd} v(xrow5.xc14.q)={vdd} v(xrow5.xc14.qb)=0 v(xrow5.xc15.q)=0 v(xrow5.xc15.qb)={vdd}
.ic v(xrow6.xc0.q)=0 v(xrow6.xc0.qb)={vdd} v(xrow6.xc1.q)={vdd} v(xrow6.xc1.qb)=0 v(xrow6.xc2.q)=0 v(xrow6.xc2.qb)={vdd} v(xrow6.xc3.q)={vdd} v(xrow6.xc3.qb)=0 v(xrow6.xc4.q)=0 v(xrow6.xc4.qb)={vdd} v(xrow6.xc5.q)={vdd} v(xrow6.xc5.qb)=0 v(xrow6.xc6.q)=0 v(xrow6.xc6.qb)={vdd} v(xrow6.xc7.q)={vdd} v(xrow6.xc7.qb)=0 v(xrow6.xc8.q)=0 v(xrow6.xc8.qb)={vdd} v(xrow6.xc9.q)={vdd} v(xrow6.xc9.qb)=0 v(xrow6.xc10.q)=0 v(xrow6.xc10.qb)={vdd} v(xrow6.xc11.q)={vdd} v(xrow6.xc11.qb)=0 v(xrow6.xc12.q)=0 v(xrow6.xc12.qb)={vdd} v(xrow6.xc13.q)={vdd} v(xrow6.xc13.qb)=0 v(xrow6.xc14.q)=0 v(xrow6.xc14.qb)={vdd} v(xrow6.xc15.q)={vdd} v(xrow6.xc15.qb)=0
.ic v(xrow7.xc0.q)={vdd} v(xrow7.xc0.qb)=0 v(xrow7.xc1.q)=0 v(xrow7.xc1.qb)={vdd} v(xrow7.xc2.q)={vdd} v(xrow7.xc2.qb)=0 v(xrow7.xc3.q)=0 v(xrow7.xc3.qb)={vdd} v(xrow7.xc4.q)={vdd} v(xrow7.xc4.qb)=0 v(xrow7.xc5.q)=0 v(xrow7.xc5.qb)={vdd} v(xrow7.xc6.q)={vdd} v(xrow7.xc6.qb)=0 v(xrow7.xc7.q)=0 v(xrow7.xc7.qb)={vdd} v(xrow7.xc8.q)={vdd} v(xrow7.xc8.qb)=0 v(xrow7.xc9.q)=0 v(xrow7.xc9.qb)={vdd} v(xrow7.xc10.q)={vdd} v(xrow7.xc10.qb)=0 v(xrow7.xc11.q)=0 v(xrow7.xc11.qb)={vdd} v(xrow7.xc12.q)={vdd} v(xrow7.xc12.qb)=0 v(xrow7.xc13.q)=0 v(xrow7.xc13.qb)={vdd} v(xrow7.xc14.q)={vdd} v(xrow7.xc14.qb)=0 v(xrow7.xc15.q)=0 v(xrow7.xc15.qb)={vdd}
.ic v(xrow8.xc0.q)=0 v(xrow8.xc0.qb)={vdd} v(xrow8.xc1.q)={vdd} v(xrow8.xc1.qb)=0 v(xrow8.xc2.q)=0 v(xrow8.xc2.qb)={vdd} v(xrow8.xc3.q)={vdd} v(xrow8.xc3.qb)=0 v(xrow8.xc4.q)=0 v(xrow8.xc4.qb)={vdd} v(xrow8.xc5.q)={vdd} v(xrow8.xc5.qb)=0 v(xrow8.xc6.q)=0 v(xrow8.xc6.qb)={vdd} v(xrow8.xc7.q)={vdd} v(xrow8.xc7.qb)=0 v(xrow8.xc8.q)=0 v(xrow8.xc8.qb)={vdd} v(xrow8.xc9.q)={vdd} v(xrow8.xc9.qb)=0 v(xrow8.xc10.q)=0 v(xrow8.xc10.qb)={vdd} v(xrow8.xc11.q)={vdd} v(xrow8.xc11.qb)=0 v(xrow8.xc12.q)=0 v(xrow8.xc12.qb)={vdd} v(xrow8.xc13.q)={vdd} v(xrow8.xc13.qb)=0 v(xrow8.xc14.q)=0 v(xrow8.xc14.qb)={vdd} v(xrow8.xc15.q)={vdd} v(xrow8.xc15.qb)=0
.ic v(xrow9.xc0.q)={vdd} v(xrow9.xc0.qb)=0 v(xrow9.xc1.q)=0 v(xrow9.xc1.qb)={vdd} v(xrow9.xc2.q)={vdd} v(xrow9.xc2.qb)=0 v(xrow9.xc3.q)=0 v(xrow9.xc3.qb)={vdd} v(xrow9.xc4.q)={vdd} v(xrow9.xc4.qb)=0 v(xrow9.xc5.q)=0 v(xrow9.xc5.qb)={vdd} v(xrow9.xc6.q)={vdd} v(xrow9.xc6.qb)=0 v(xrow9.xc7.q)=0 v(xrow9.xc7.qb)={vdd} v(xrow9.xc8.q)={vdd} v(xrow9.xc8.qb)=0 v(xrow9.xc9.q)=0 v(xrow9.xc9.qb)={vdd} v(xrow9.xc10.q)={vdd} v(xrow9.xc10.qb)=0 v(xrow9.xc11.q)=0 v(xrow9.xc11.qb)={vdd} v(xrow9.xc12.q)={vdd} v(xrow9.xc12.qb)=0 v(xrow9.xc13.q)=0 v(xrow9.xc13.qb)={vdd} v(xrow9.xc14.q)={vdd} v(xrow9.xc14.qb)=0 v(xrow9.xc15.q)=0 v(xrow9.xc15.qb)={vdd}
.ic v(xrow10.xc0.q)=0 v(xrow10.xc0.qb)={vdd} v(xrow10.xc1.q)={vdd} v(xrow10.xc1.qb)=0 v(xrow10.xc2.q)=0 v(xrow10.xc2.qb)={vdd} v(xrow10.xc3.q)={vdd} v(xrow10.xc3.qb)=0 v(xrow10.xc4.q)=0 v(xrow10.xc4.qb)={vdd} v(xrow10.xc5.q)={vdd} v(xrow10.xc5.qb)=0 v(xrow10.xc6.q)=0 v(xrow10.xc6.qb)={vdd} v(xrow10.xc7.q)={vdd} v(xrow10.xc7.qb)=0 v(xrow10.xc8.q)=0 v(xrow10.xc8.qb)={vdd} v(xrow10.xc9.q)={vdd} v(xrow10.xc9.qb)=0 v(xrow10.xc10.q)=0 v(xrow10.xc10.qb)={vdd} v(xrow10.xc11.q)={vdd} v(xrow10.xc11.qb)=0 v(xrow10.xc12.q)=0 v(xrow10.xc12.qb)={vdd} v(xrow10.xc13.q)={vdd} v(xrow10.xc13.qb)=0 v(xrow10.xc14.q)=0 v(xrow10.xc14.qb)={vdd} v(xrow10.xc15.q)={vdd} v(xrow10.xc15.qb)=0
.ic v(xrow11.xc0.q)={vdd} v(xrow11.xc0.qb)=0 v(xrow11.xc1.q)=0 v(xrow11.xc1.qb)={vdd} v(xrow11.xc2.q)={vdd} v(xrow11.xc2.qb)=0 v(xrow11.xc3.q)=0 v(xrow11.xc3.qb)={vdd} v(xrow11.xc4.q)={vdd} v(xrow11.xc4.qb)=0 v(xrow11.xc5.q)=0 v(xrow11.xc5.qb)={vdd} v(xrow11.xc6.q)={vdd} v(xrow11.xc6.qb)=0 v(xrow11.xc7.q)=0 v(xrow11.xc7.qb)={vdd} v(xrow11.xc8.q)={vdd} v(xrow11.xc8.qb)=0 v(xrow11.xc9.q)=0 v(xrow11.xc9.qb)={vdd} v(xrow11.xc10.q)={vdd} v(xrow11.xc10.qb)=0 v(xrow11.xc11.q)=0 v(xrow11.xc11.qb)={vdd} v(xrow11.xc12.q)={vdd} v(xrow11.xc12.qb)=0 v(xrow11.xc13.q)=0 v(xrow11.xc13.qb)={vdd} v(xrow11.xc14.q)={vdd} v(xrow11.xc14.qb)=0 v(xrow11.xc15.q)=0 v(xrow11.xc15.qb)={vdd}
.ic v(xrow12.xc0.q)=0 v(xrow12.xc0.qb)={vdd} v(xrow12.xc1.q)={vdd} v(xrow12.xc1.qb)=0 v(xrow12.xc2.q)=0 v(xrow12.xc2.qb)={vdd} v(xrow12.xc3.q)={vdd} v(xrow12.xc3.qb)=0 v(xrow12.xc4.q)=0 v(xrow12.xc4.qb)={vdd} v(xrow12.xc5.q)={vdd} v(xrow12.xc5.qb)=0 v(xrow12.xc6.q)=0 v(xrow12.xc6.qb)={vdd} v(xrow12.xc7.q)={vdd} v(xrow12.xc7.qb)=0 v(xrow12.xc8.q)=0 v(xrow12.xc8.qb)={vdd} v(xrow12.xc9.q)={vdd} v(xrow12.xc9.qb)=0 v(xrow12.xc10.q)=0 v(xrow12.xc10.qb)={vdd} v(xrow12.xc11.q)={vdd} v(xrow12.xc11.qb)=0 v(xrow12.xc12.q)=0 v(xrow12.xc12.qb)={vdd} v(xrow12.xc13.q)={vdd} v(xrow12.xc13.qb)=0 v(xrow12.xc14.q)=0 v(xrow12.xc14.qb)={vdd} v(xrow12.xc15.q)={vdd} v(xrow12.xc15.qb)=0
.ic v(xrow13.xc0.q)={vdd} v(xrow13.xc0.qb)=0 v(xrow13.xc1.q)=0 v(xrow13.xc1.qb)={vdd} v(xrow13.xc2.q)={vdd} v(xrow13.xc2.qb)=0 v(xrow13.xc3.q)=0 v(xrow13.xc3.qb)={vdd} v(xrow13.xc4.q)={vdd} v(xrow13.xc4.qb)=0 v(xrow13.xc5.q)=0 v(xrow13.xc5.qb)={vdd} v(xrow13.xc6.q)={vdd} v(xrow13.xc6.qb)=0 v(xrow13.xc7.q)=0 v(xrow13.xc7.qb)={vdd} v(xrow13.xc8.q)={vdd} v(xrow13.xc8.qb)=0 v(xrow13.xc9.q)=0 v(xrow13.xc9.qb)={vdd} v(xrow13.xc10.q)={vdd} v(xrow13.xc10.qb)=0 v(xrow13.xc11.q)=0 v(xrow13.xc11.qb)={vdd} v(xrow13.xc12.q)={vdd} v(xrow13.xc12.qb)=0 v(xrow13.xc13.q)=0 v(xrow13.xc13.qb)={vdd} v(xrow13.xc14.q)={vdd} v(xrow13.xc14.qb)=0 v(xrow13.xc15.q)=0 v(xrow13.xc15.qb)={vdd}
.ic v(xrow14.xc0.q)=0 v(xrow14.xc0.qb)={vdd} v(xrow14.xc1.q)={vdd} v(xrow14.xc1.qb)=0 v(xrow14.xc2.q)=0 v(xrow14.xc2.qb)={vdd} v(xrow14.xc3.q)={vdd} v(xrow14.xc3.qb)=0 v(xrow14.xc4.q)=0 v(xrow14.xc4.qb)={vdd} v(xrow14.xc5.q)={vdd} v(xrow14.xc5.qb)=0 v(xrow14.xc6.q)=0 v(xrow14.xc6.qb)={vdd} v(xrow14.xc7.q)={vdd} v(xrow14.xc7.qb)=0 v(xrow14.xc8.q)=0 v(xrow14.xc8.qb)={vdd} v(xrow14.xc9.q)={vdd} v(xrow14.xc9.qb)=0 v(xrow14.xc10.q)=0 v(xrow14.xc10.qb)={vdd} v(xrow14.xc11.q)={vdd} v(xrow14.xc11.qb)=0 v(xrow14.xc12.q)=0 v(xrow14.xc12.qb)={vdd} v(xrow14.xc13.q)={vdd} v(xrow14.xc13.qb)=0 v(xrow14.xc14.q)=0 v(xrow14.xc14.qb)={vdd} v(xrow14.xc15.q)={vdd} v(xrow14.xc15.qb)=0
.ic v(xrow15.xc0.q)={vdd} v(xrow15.xc0.qb)=0 v(xrow15.xc1.q)=0 v(xrow15.xc1.qb)={vdd} v(xrow15.xc2.q)={vdd} v(xrow15.xc2.qb)=0 v(xrow15.xc3.q)=0 v(xrow15.xc3.qb)={vdd} v(xrow15.xc4.q)={vdd} v(xrow15.xc4.qb)=0 v(xrow15.xc5.q)=0 v(xrow15.xc5.qb)={vdd} v(xrow15.xc6.q)={vdd} v(xrow15.xc6.qb)=0 v(xrow15.xc7.q)=0 v(xrow15.xc7.qb)={vdd} v(xrow15.xc8.q)={vdd} v(xrow15.xc8.qb)=0 v(xrow15.xc9.q)=0 v(xrow15.xc9.qb)={vdd} v(xrow15.xc10.q)={vdd} v(xrow15.xc10.qb)=0 v(xrow15.xc11.q)=0 v(xrow15.xc11.qb)={vdd} v(xrow15.xc12.q)={vdd} v(xrow15.xc12.qb)=0 v(xrow15.xc13.q)=0 v(xrow15.xc13.qb)={vdd} v(xrow15.xc14.q)={vdd} v(xrow15.xc14.qb)=0 v(xrow15.xc15.q)=0 v(xrow15.xc15.qb)={vdd}

.save v(vdd) v(wlen) v(a1) v(a2) v(a3) v(a4) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 10p 80n 0 50p

.control
run
let h = v(vdd)[0]/2

* rows above VDD/2, and the addressed one
let count = (v(wl0) gt h) + (v(wl1) gt h) + (v(wl2) gt h) + (v(wl3) gt h) + (v(wl4) gt h) + (v(wl5) gt h) + (v(wl6) gt h) + (v(wl7) gt h) + (v(wl8) gt h) + (v(wl9) gt h) + (v(wl10) gt h) + (v(wl11) gt h) + (v(wl12) gt h) + (v(wl13) gt h) + (v(wl14) gt h) + (v(wl15) gt h)
let code = 8*(v(a4) gt h) + 4*(v(a3) gt h) + 2*(v(a2) gt h) + (v(a1) gt h)
let hit = (code eq 0)*(v(wl0) gt h) + (code eq 1)*(v(wl1) gt h) + (code eq 2)*(v(wl2) gt h) + (code eq 3)*(v(wl3) gt h) + (code eq 4)*(v(wl4) gt h) + (code eq 5)*(v(wl5) gt h) + (code eq 6)*(v(wl6) gt h) + (code eq 7)*(v(wl7) gt h) + (code eq 8)*(v(wl8) gt h) + (code eq 9)*(v(wl9) gt h) + (code eq 10)*(v(wl10) gt h) + (code eq 11)*(v(wl11) gt h) + (code eq 12)*(v(wl12) gt h) + (code eq 13)*(v(wl13) gt h) + (code eq 14)*(v(wl14) gt h) + (code eq 15)*(v(wl15) gt h)
let wrong = (count ne 1) + (hit ne 1) gt 0
let wlsum = v(wl0) + v(wl1) + v(wl2) + v(wl3) + v(wl4) + v(wl5) + v(wl6) + v(wl7) + v(wl8) + v(wl9) + v(wl10) + v(wl11) + v(wl12) + v(wl13) + v(wl14) + v(wl15)

* each address must give exactly its row with WLEN high and no row with WLEN low
let bad_addresses = 0
let wl_rise_ns = 0
let k = 0
while k < 16
  let t_on = 5.0e-9*k + 4.0e-9
  let t_off = 5.0e-9*k + 1.8e-9
  let n = k + 1
  meas tran e_on find wrong at=$&t_on > /dev/null
  meas tran c_off find count at=$&t_off > /dev/null
  if e_on + c_off > 0
    let bad_addresses = bad_addresses + 1
  end
  meas tran t_rise trig v(wlen) val=$&h rise=$&n targ wlsum val=$&h rise=$&n > /dev/null
  if t_rise*1e9 > wl_rise_ns
    let wl_rise_ns = t_rise*1e9
  end
  let k = k + 1
end
print bad_addresses wl_rise_ns
rusage
.endc
.end
