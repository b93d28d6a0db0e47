.subckt igurin_row_decoder A4 A3 A2 A1 AB4 AB3 AB2 AB1 WLEN WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 VDD VSS
* predecode of A[2:1] and A[4:3], active high
* each line drives four row gates and about 40 um of wire

xlow0p1 low0b AB2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xlow0p2 low0b AB1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xlow0n1 low0b AB2 low0s VSS sg13_lv_nmos w=0.60u l=0.13u
xlow0n2 low0s AB1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xlow0ip low0 low0b VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xlow0in low0 low0b VSS VSS sg13_lv_nmos w=0.8u l=0.13u

xlow1p1 low1b AB2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xlow1p2 low1b A1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xlow1n1 low1b AB2 low1s VSS sg13_lv_nmos w=0.60u l=0.13u
xlow1n2 low1s A1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xlow1ip low1 low1b VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xlow1in low1 low1b VSS VSS sg13_lv_nmos w=0.8u l=0.13u

xlow2p1 low2b A2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xlow2p2 low2b AB1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xlow2n1 low2b A2 low2s VSS sg13_lv_nmos w=0.60u l=0.13u
xlow2n2 low2s AB1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xlow2ip low2 low2b VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xlow2in low2 low2b VSS VSS sg13_lv_nmos w=0.8u l=0.13u

xlow3p1 low3b A2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xlow3p2 low3b A1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xlow3n1 low3b A2 low3s VSS sg13_lv_nmos w=0.60u l=0.13u
xlow3n2 low3s A1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xlow3ip low3 low3b VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xlow3in low3 low3b VSS VSS sg13_lv_nmos w=0.8u l=0.13u

xhigh0p1 high0b AB4 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xhigh0p2 high0b AB3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xhigh0n1 high0b AB4 high0s VSS sg13_lv_nmos w=0.60u l=0.13u
xhigh0n2 high0s AB3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xhigh0ip high0 high0b VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xhigh0in high0 high0b VSS VSS sg13_lv_nmos w=0.8u l=0.13u

xhigh1p1 high1b AB4 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xhigh1p2 high1b A3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xhigh1n1 high1b AB4 high1s VSS sg13_lv_nmos w=0.60u l=0.13u
xhigh1n2 high1s A3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xhigh1ip high1 high1b VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xhigh1in high1 high1b VSS VSS sg13_lv_nmos w=0.8u l=0.13u

xhigh2p1 high2b A4 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xhigh2p2 high2b AB3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xhigh2n1 high2b A4 high2s VSS sg13_lv_nmos w=0.60u l=0.13u
xhigh2n2 high2s AB3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xhigh2ip high2 high2b VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xhigh2in high2 high2b VSS VSS sg13_lv_nmos w=0.8u l=0.13u

xhigh3p1 high3b A4 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xhigh3p2 high3b A3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xhigh3n1 high3b A4 high3s VSS sg13_lv_nmos w=0.60u l=0.13u
xhigh3n2 high3s A3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xhigh3ip high3 high3b VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xhigh3in high3 high3b VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* row gates with WLEN at the top of the stack, since it arrives last
* drivers sized for 32 access gates and 10 fF of wire

xr0p1 wlb0 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr0p2 wlb0 low0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr0p3 wlb0 high0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr0n1 wlb0 WLEN r0s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr0n2 r0s1 low0 r0s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr0n3 r0s2 high0 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr0dp WL0 wlb0 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr0dn WL0 wlb0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr1p1 wlb1 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr1p2 wlb1 low1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr1p3 wlb1 high0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr1n1 wlb1 WLEN r1s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr1n2 r1s1 low1 r1s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr1n3 r1s2 high0 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr1dp WL1 wlb1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr1dn WL1 wlb1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr2p1 wlb2 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr2p2 wlb2 low2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr2p3 wlb2 high0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr2n1 wlb2 WLEN r2s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr2n2 r2s1 low2 r2s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr2n3 r2s2 high0 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr2dp WL2 wlb2 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr2dn WL2 wlb2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr3p1 wlb3 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr3p2 wlb3 low3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr3p3 wlb3 high0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr3n1 wlb3 WLEN r3s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr3n2 r3s1 low3 r3s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr3n3 r3s2 high0 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr3dp WL3 wlb3 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr3dn WL3 wlb3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr4p1 wlb4 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr4p2 wlb4 low0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr4p3 wlb4 high1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr4n1 wlb4 WLEN r4s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr4n2 r4s1 low0 r4s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr4n3 r4s2 high1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr4dp WL4 wlb4 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr4dn WL4 wlb4 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr5p1 wlb5 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr5p2 wlb5 low1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr5p3 wlb5 high1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr5n1 wlb5 WLEN r5s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr5n2 r5s1 low1 r5s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr5n3 r5s2 high1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr5dp WL5 wlb5 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr5dn WL5 wlb5 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr6p1 wlb6 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr6p2 wlb6 low2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr6p3 wlb6 high1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr6n1 wlb6 WLEN r6s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr6n2 r6s1 low2 r6s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr6n3 r6s2 high1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr6dp WL6 wlb6 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr6dn WL6 wlb6 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr7p1 wlb7 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr7p2 wlb7 low3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr7p3 wlb7 high1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr7n1 wlb7 WLEN r7s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr7n2 r7s1 low3 r7s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr7n3 r7s2 high1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr7dp WL7 wlb7 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr7dn WL7 wlb7 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr8p1 wlb8 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr8p2 wlb8 low0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr8p3 wlb8 high2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr8n1 wlb8 WLEN r8s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr8n2 r8s1 low0 r8s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr8n3 r8s2 high2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr8dp WL8 wlb8 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr8dn WL8 wlb8 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr9p1 wlb9 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr9p2 wlb9 low1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr9p3 wlb9 high2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr9n1 wlb9 WLEN r9s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr9n2 r9s1 low1 r9s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr9n3 r9s2 high2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr9dp WL9 wlb9 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr9dn WL9 wlb9 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr10p1 wlb10 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr10p2 wlb10 low2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr10p3 wlb10 high2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr10n1 wlb10 WLEN r10s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr10n2 r10s1 low2 r10s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr10n3 r10s2 high2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr10dp WL10 wlb10 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr10dn WL10 wlb10 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr11p1 wlb11 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr11p2 wlb11 low3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr11p3 wlb11 high2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr11n1 wlb11 WLEN r11s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr11n2 r11s1 low3 r11s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr11n3 r11s2 high2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr11dp WL11 wlb11 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr11dn WL11 wlb11 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr12p1 wlb12 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr12p2 wlb12 low0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr12p3 wlb12 high3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr12n1 wlb12 WLEN r12s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr12n2 r12s1 low0 r12s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr12n3 r12s2 high3 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr12dp WL12 wlb12 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr12dn WL12 wlb12 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr13p1 wlb13 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr13p2 wlb13 low1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr13p3 wlb13 high3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr13n1 wlb13 WLEN r13s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr13n2 r13s1 low1 r13s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr13n3 r13s2 high3 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr13dp WL13 wlb13 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr13dn WL13 wlb13 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr14p1 wlb14 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr14p2 wlb14 low2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr14p3 wlb14 high3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr14n1 wlb14 WLEN r14s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr14n2 r14s1 low2 r14s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr14n3 r14s2 high3 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr14dp WL14 wlb14 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr14dn WL14 wlb14 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

xr15p1 wlb15 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr15p2 wlb15 low3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr15p3 wlb15 high3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xr15n1 wlb15 WLEN r15s1 VSS sg13_lv_nmos w=0.90u l=0.13u
xr15n2 r15s1 low3 r15s2 VSS sg13_lv_nmos w=0.90u l=0.13u
xr15n3 r15s2 high3 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
xr15dp WL15 wlb15 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xr15dn WL15 wlb15 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends
