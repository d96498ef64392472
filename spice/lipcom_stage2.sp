* LIPCOM stage 2: rppd-loaded nMOS pair
.subckt lipcom_stage2 inp inn ib2 outp outn vdd vss

* pair
* weak inversion, 4.8 um2 keeps its offset near 1 mV over A1
xm1 outn inp tail vss sg13_lv_nmos w=24u l=0.2u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xm2 outp inn tail vss sg13_lv_nmos w=24u l=0.2u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* loads
* 28 kOhm for A2 of 2.5
xr1 top outn vss rppd w=1u l=107u b=0
xr2 top outp vss rppd w=1u l=107u b=0

* The shared resistor lowers the output common mode by about 35 mV so that the stage-3
* pair stays saturated under its pMOS loads at slow_cold. A larger shift starves this
* pair of Vds when the fast devices run hot with high-value passives.
* 4.2 kOhm at 8 uA
xr3 vdd top vss rppd w=1u l=16u b=0

* tail mirror
* long L keeps the 1:4 ratio within 3 %
xmb ib2 ib2 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt1 tail ib2 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt2 tail ib2 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt3 tail ib2 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt4 tail ib2 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lipcom_stage2
