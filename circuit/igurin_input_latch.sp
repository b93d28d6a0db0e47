.subckt igurin_input_latch D EN Q QB VDD VSS
* enable inverter, local to each latch
xenp enb EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xenn enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* input inverter isolates the pin from the storage node
xdp db D VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xdn db D VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* transmission gate, open while EN is high
xtn db EN x VSS sg13_lv_nmos w=0.30u l=0.13u
xtp db enb x VDD sg13_lv_pmos w=0.45u l=0.13u

* outputs sized for two predecode gates and wire
xqp Q x VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xqn Q x VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xqbp QB Q VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xqbn QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* clocked feedback, on while EN is low
* minimum devices so that the input wins at the opening edge
xfp1 f1 Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xfp2 x EN f1 VDD sg13_lv_pmos w=0.15u l=0.13u
xfn2 x enb f2 VSS sg13_lv_nmos w=0.15u l=0.13u
xfn1 f2 Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
