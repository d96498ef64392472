* LIPCOM8 shared bias: constant-gm core with its start-up and the channels' stage tail currents
.subckt lipcom8_bias ib1_0 ib1_1 ib1_2 ib1_3 ib1_4 ib1_5 ib1_6 ib1_7
+ ib2_0 ib2_1 ib2_2 ib2_3 ib2_4 ib2_5 ib2_6 ib2_7 ib3_0 ib3_1 ib3_2 ib3_3 ib3_4 ib3_5 ib3_6 ib3_7
+ vbuc vdd vss

* beta multiplier, K = 4
* The core, its cascode diode and its start-up are those of the single channel's bias, so the
* channels' tail currents follow 1/R_b as there. Only the number of legs differs, and the loop
* gain does not depend on it.
* 1/4 of xmc2 in W/L
xmc1 vbnc vbnc vbn vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* W/L a quarter of a stage-1 input device at a quarter of its current
xm1 vbn vbn vss vss sg13_lv_nmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* same as xm1, low gate drive
xmc2 vbpc vbnc nmid vss sg13_lv_nmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* four copies of xm1 for K
xm2a nmid vbn degen vss sg13_lv_nmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm2b nmid vbn degen vss sg13_lv_nmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm2c nmid vbn degen vss sg13_lv_nmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm2d nmid vbn degen vss sg13_lv_nmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* R_b, 27.4 kOhm, 2.1 uA at 27 C; its length centres the trim step in its window
xrb degen vss vss rppd w=1u l=106u b=0

* pMOS cascode diode
* The drop across xrc sets the cascode gate, so the mirror devices keep about 0.2 V across them without a second bias branch.
* strong inversion for matching
xpm1 pmid1 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wide, low gate drive
xpc1 vbp vbpc pmid1 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 90 kOhm, 0.18 V at 2 uA
xrc vbp vbpc vss rppd w=0.5u l=175u b=0

* pMOS leg into the nMOS diode
xpm2 pmid2 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc2 vbnc vbpc pmid2 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* start-up
* The pull-up always conducts (40 to 70 nA), so the core cannot rest at zero current at any ramp rate.
* Once vbn is up, xns2 holds kick within a few mV of vss and xns1 is off.
* weak, long pull-up
xps1 kick vss pullup vdd sg13_lv_pmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xps2 pullup vss vdd vdd sg13_lv_pmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* far stronger than the pull-up
xns2 kick vbn vss vss sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* narrow and long, low leakage once off
xns1 vbp kick vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* vbuc leg into the DAC cascode bias, no cascode as in the single channel
xpm6 vbuc vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* stage 1 tail currents, 1:1 with the core, one leg a channel
xpm1m0 pm1_0 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc1c0 ib1_0 vbpc pm1_0 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm1m1 pm1_1 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc1c1 ib1_1 vbpc pm1_1 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm1m2 pm1_2 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc1c2 ib1_2 vbpc pm1_2 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm1m3 pm1_3 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc1c3 ib1_3 vbpc pm1_3 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm1m4 pm1_4 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc1c4 ib1_4 vbpc pm1_4 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm1m5 pm1_5 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc1c5 ib1_5 vbpc pm1_5 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm1m6 pm1_6 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc1c6 ib1_6 vbpc pm1_6 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm1m7 pm1_7 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc1c7 ib1_7 vbpc pm1_7 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* stage 2 tail currents, 1:1 with the core, one leg a channel
xpm2m0 pm2_0 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc2c0 ib2_0 vbpc pm2_0 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm2m1 pm2_1 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc2c1 ib2_1 vbpc pm2_1 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm2m2 pm2_2 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc2c2 ib2_2 vbpc pm2_2 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm2m3 pm2_3 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc2c3 ib2_3 vbpc pm2_3 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm2m4 pm2_4 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc2c4 ib2_4 vbpc pm2_4 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm2m5 pm2_5 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc2c5 ib2_5 vbpc pm2_5 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm2m6 pm2_6 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc2c6 ib2_6 vbpc pm2_6 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm2m7 pm2_7 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc2c7 ib2_7 vbpc pm2_7 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* stage 3 tail currents, 1:1 with the core, one leg a channel
xpm3m0 pm3_0 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc3c0 ib3_0 vbpc pm3_0 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm3m1 pm3_1 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc3c1 ib3_1 vbpc pm3_1 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm3m2 pm3_2 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc3c2 ib3_2 vbpc pm3_2 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm3m3 pm3_3 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc3c3 ib3_3 vbpc pm3_3 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm3m4 pm3_4 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc3c4 ib3_4 vbpc pm3_4 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm3m5 pm3_5 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc3c5 ib3_5 vbpc pm3_5 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm3m6 pm3_6 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc3c6 ib3_6 vbpc pm3_6 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm3m7 pm3_7 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc3c7 ib3_7 vbpc pm3_7 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends lipcom8_bias
