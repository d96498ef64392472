* LIPCOM output gate with trim blanking
.subckt lipcom_nor cmp_n trim_en trig vdd vss

* blanking stretch, fast charge and slow rppd discharge
* both inverters carry the transistors of the kit's sg13g2_inv_1
xm14 en_b trim_en vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xm15 en_b trim_en vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
* charges hold within 1.5 ns
xm1 hold en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 200 kOhm, 100 ns stretch with xm3, drawn as 32 segments of 12.35 um
xr1 hold tail vss rppd w=0.5u l=395.2u b=0
* on-resistance negligible beside the rppd
xm2 tail en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* about 0.5 pF of gate capacitance, an eighth of the cmim area
xm3 vss hold vss vss sg13_lv_nmos w=6.5u l=6.5u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u

* Schmitt inverter on the slow node
* twice the nMOS for a mid-rail trip
xm4 upper hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5 hold_b hold upper vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* lowers the falling threshold
xm6 upper hold_b vss vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* drives only a kit inverter
xm7 hold_b hold lower vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8 lower hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* raises the rising threshold
xm9 lower hold_b vdd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* mask inverter
xm16 mask hold_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xm17 mask hold_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* output NOR, mask device on the supply side
* series pair, 1.45 ns rise into 200 fF
xm10 stack mask vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
xm11 trig cmp_n stack vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
* 1.5 ns fall into 200 fF
xm12 trig cmp_n vss vss sg13_lv_nmos w=0.44u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.56u pd=1.56u
xm13 trig mask vss vss sg13_lv_nmos w=0.44u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.56u pd=1.56u
.ends lipcom_nor
