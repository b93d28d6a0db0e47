.subckt igurin_control CLK CE WE A0 MARGIN PCHB WLEN SAE WEN RSELB1 RSELB0 WSEL1 WSEL0 LE LATCH_EN CLEAR VDD VSS
* clock edge pulse
* clkd is CLK inverted after five gates, which sets the width of the set pulse
xcbp clkb CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xcbn clkb CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xk1p k1 clkb VDD VDD sg13_lv_pmos w=0.30u l=0.26u
xk1n k1 clkb VSS VSS sg13_lv_nmos w=0.15u l=0.26u
xk2p k2 k1 VDD VDD sg13_lv_pmos w=0.30u l=0.26u
xk2n k2 k1 VSS VSS sg13_lv_nmos w=0.15u l=0.26u
xk3p k3 k2 VDD VDD sg13_lv_pmos w=0.30u l=0.26u
xk3n k3 k2 VSS VSS sg13_lv_nmos w=0.15u l=0.26u
xk4p clkd k3 VDD VDD sg13_lv_pmos w=0.30u l=0.26u
xk4n clkd k3 VSS VSS sg13_lv_nmos w=0.15u l=0.26u

* set when CLK rises with CE latched high
xsp1 setb CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xsp2 setb clkd VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xsp3 setb CE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xsn1 setb CLK ss1 VSS sg13_lv_nmos w=1.2u l=0.13u
xsn2 ss1 clkd ss2 VSS sg13_lv_nmos w=1.2u l=0.13u
xsn3 ss2 CE VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* act latch, set by setb and cleared by the timer
* act carries the timer and the output gates, so its nand is wide
xap1 act setb VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xap2 act actbi VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xan1 act setb as1 VSS sg13_lv_nmos w=1.0u l=0.13u
xan2 as1 actbi VSS VSS sg13_lv_nmos w=1.0u l=0.13u
* held clear while the periphery wakes, since act powers up at random and a full pulse then would open a row
* onto bitlines still near their sleep level
* on act, where nothing pulls up while CE is blocked, so it draws no current once act is low; 0.3 um,
* since at 1 um its drain changed which power-up state of the idle latch cleared within one pulse, and on endb
* it fought the endb inverter's pmos and drained VDDP
xacl act CLEAR VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xbp1 actbi act VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xbp2 actbi endb VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xbn1 actbi act bs1 VSS sg13_lv_nmos w=0.60u l=0.13u
xbn2 bs1 endb VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xep endb end VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xen endb end VSS VSS sg13_lv_nmos w=0.30u l=0.13u

xtimer act MARGIN sae_timer le_timer stopb end VDD VSS igurin_sense_timer

* complements
xactp actb act VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xactn actb act VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrdp read WE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xrdn read WE VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xa0p a0b A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xa0n a0b A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* precharge release, 60 um of pmos gates and about 230 fF of extracted wire in the pairs
* skewed towards the release, so that PCHB is high before the wordline rises without a crowbar
* through a wide symmetric driver, which cost about 6 uA at tt
xpc1p pchbn act VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xpc1n pchbn act VSS VSS sg13_lv_nmos w=2.0u l=0.13u
xpc2p PCHB pchbn VDD VDD sg13_lv_pmos w=16.0u l=0.13u
xpc2n PCHB pchbn VSS VSS sg13_lv_nmos w=3.0u l=0.13u

* sense enable on reads, about 300 fF of extracted column pairs and wire
* act is in the gate too, so SAE drops with act even while the WE latch reopens
* stopb from the end-of-pulse chain ends SAE about 1.2 ns after it rises at tt, past the output latch's flip,
* which cuts the first stages' tail current while ACT still runs out its minimum width
* read, act and stopb settle long before the tap, so they are gated ahead and the tap meets a nand2
xsop1 saeokb read VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xsop2 saeokb act VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xsop3 saeokb stopb VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xson1 saeokb stopb ok1 VSS sg13_lv_nmos w=0.9u l=0.13u
xson2 ok1 act ok2 VSS sg13_lv_nmos w=0.9u l=0.13u
xson3 ok2 read VSS VSS sg13_lv_nmos w=0.9u l=0.13u
xsoip saeok saeokb VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xsoin saeok saeokb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

xsap1 saen sae_timer VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xsap2 saen saeok VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xsan1 saen sae_timer sa1 VSS sg13_lv_nmos w=1.2u l=0.13u
xsan2 sa1 saeok VSS VSS sg13_lv_nmos w=1.2u l=0.13u

xsd1p sae1 saen VDD VDD sg13_lv_pmos w=3.0u l=0.13u
xsd1n sae1 saen VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xsd2p sae2 sae1 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
xsd2n sae2 sae1 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
* a slow SAE edge delays every tail and the latch window, so the last stage is sized for the full load
xsd3p SAE sae2 VDD VDD sg13_lv_pmos w=12.0u l=0.13u
xsd3n SAE sae2 VSS VSS sg13_lv_nmos w=6.0u l=0.13u

* wordline enable, cut at the sense tap on reads
* cut by the tap and not by saen, since SAE now ends before act and would open the row again
* not gated by PCHB, which would add its own release to the wordline's four stages
xwcp1 wlcut sae_timer VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xwcp2 wlcut read VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xwcn1 wlcut sae_timer wc1 VSS sg13_lv_nmos w=0.80u l=0.13u
xwcn2 wc1 read VSS VSS sg13_lv_nmos w=0.80u l=0.13u
xwlp1 wlenb act VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xwlp2 wlenb wlcut VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xwln1 wlenb wlcut wl1 VSS sg13_lv_nmos w=1.2u l=0.13u
xwln2 wl1 act VSS VSS sg13_lv_nmos w=1.2u l=0.13u
* sixteen row gates and the decoder's wire
xwldp WLEN wlenb VDD VDD sg13_lv_pmos w=5.0u l=0.13u
xwldn WLEN wlenb VSS VSS sg13_lv_nmos w=2.5u l=0.13u

* output latch enable on reads
xlep1 leb le_timer VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xlep2 leb read VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xlep3 leb act VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xlen1 leb le_timer le1 VSS sg13_lv_nmos w=0.9u l=0.13u
xlen2 le1 read le2 VSS sg13_lv_nmos w=0.9u l=0.13u
xlen3 le2 act VSS VSS sg13_lv_nmos w=0.9u l=0.13u
xledp LE leb VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xledn LE leb VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* write enable
xwep1 wenb act VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xwep2 wenb WE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xwen1 wenb act we1 VSS sg13_lv_nmos w=0.80u l=0.13u
xwen2 we1 WE VSS VSS sg13_lv_nmos w=0.80u l=0.13u
xwedp WEN wenb VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xwedn WEN wenb VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* read column selects, eight pmos pass gates each
xr1p1 rs1 act VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xr1p2 rs1 read VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xr1p3 rs1 A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xr1n1 rs1 act r1a VSS sg13_lv_nmos w=0.9u l=0.13u
xr1n2 r1a read r1b VSS sg13_lv_nmos w=0.9u l=0.13u
xr1n3 r1b A0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
xr1ip rsel1 rs1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xr1in rsel1 rs1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xr1dp RSELB1 rsel1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr1dn RSELB1 rsel1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr0p1 rs0 act VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xr0p2 rs0 read VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xr0p3 rs0 a0b VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xr0n1 rs0 act r0a VSS sg13_lv_nmos w=0.9u l=0.13u
xr0n2 r0a read r0b VSS sg13_lv_nmos w=0.9u l=0.13u
xr0n3 r0b a0b VSS VSS sg13_lv_nmos w=0.9u l=0.13u
xr0ip rsel0 rs0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xr0in rsel0 rs0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xr0dp RSELB0 rsel0 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr0dn RSELB0 rsel0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* write column selects, eight pairs of nmos pass gates each
xw1p1 ws1 act VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xw1p2 ws1 WE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xw1p3 ws1 A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xw1n1 ws1 act w1a VSS sg13_lv_nmos w=0.9u l=0.13u
xw1n2 w1a WE w1b VSS sg13_lv_nmos w=0.9u l=0.13u
xw1n3 w1b A0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
xw1dp WSEL1 ws1 VDD VDD sg13_lv_pmos w=3.0u l=0.13u
xw1dn WSEL1 ws1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

xw0p1 ws0 act VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xw0p2 ws0 WE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xw0p3 ws0 a0b VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xw0n1 ws0 act w0a VSS sg13_lv_nmos w=0.9u l=0.13u
xw0n2 w0a WE w0b VSS sg13_lv_nmos w=0.9u l=0.13u
xw0n3 w0b a0b VSS VSS sg13_lv_nmos w=0.9u l=0.13u
xw0dp WSEL0 ws0 VDD VDD sg13_lv_pmos w=3.0u l=0.13u
xw0dn WSEL0 ws0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* input latch enable, CLK low and act low, for fifteen latches
xlap1 lo clkb VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xlap2 lo actb VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xlan1 lo clkb la1 VSS sg13_lv_nmos w=0.8u l=0.13u
xlan2 la1 actb VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xladp LATCH_EN lo VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xladn LATCH_EN lo VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends
