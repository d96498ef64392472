* LIPCOM bias generator
.subckt lipcom_bias iref ib1 ib2 ib3 vbu vbuc vdd vss

* beta multiplier, K = 4
* xm2 is cascoded because these devices gain 4 to 5 % of current per 100 mV of drain voltage, even at long L,
* which made the core current follow the supply. xmc1 stacks on the xm1 diode and holds the drain of xm2
* 60 to 110 mV above vbn, close to the drain voltage of xm1.
* xm1 and xm2 run at the current per square (W/L) of the stage-1 input devices, so the input pair's gm
* follows 1/R_b at the pair's own inversion level, which is moderate, not weak. Their L is three times
* the pair's for matching: a 3 mV mismatch between xm1 and xm2 moves every stage current by 5 %.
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

* stage bias outputs, 1:1 with the core
xpm3 pmid3 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc3 ib1 vbpc pmid3 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm4 pmid4 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc4 ib2 vbpc pmid4 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm5 pmid5 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc5 ib3 vbpc pmid5 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* iref mirror, 17 legs
* The reference legs are stacked diodes, so both devices of a leg stay saturated at every corner. A
* low-voltage reference leg (sink gate on the cascode drain) needs vbu above both Vdsat plus margin,
* and the long sinks leave only about 55 mV of vgs - vdss at fast_hot. A DAC leg is one xnc and one
* xnm, so I_unit = 2/17 of iref (118 nA). The leg count here retunes the step.
xrin iref vbr vss rppd w=1u l=10u b=0
* reference cascode, a diode on the sink
xnc1 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc2 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc3 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc4 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc5 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc6 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc7 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc8 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc9 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc10 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc11 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc12 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc13 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc14 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc15 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc16 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc17 vbr vbr vbu vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* reference sink, long for matching
xnm1 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm2 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm3 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm4 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm5 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm6 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm7 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm8 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm9 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm10 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm11 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm12 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm13 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm14 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm15 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm16 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm17 vbu vbu vss vss sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* DAC cascode bias
* vbuc puts the unit sinks' drains at 0.23 V (slow_cold) to 0.41 V (fast_hot): above their Vdsat
* (0.15 to 0.2 V), and below the 0.35 V at slow_cold where the unit cascode meets the drop of the DAC
* switches. It is the core current through about 5 R_b plus one cascode Vgs, so it rises from cold
* to hot with the Vdsat of the sinks. The unit sinks then sit at a lower Vds than the diode sinks
* at cold and a higher one at hot, which moves I_unit by -2.8 to +2.0 % against 2/17 of iref.
* no cascode: vbuc comes within 0.47 V of vdd at fast_hot, and a few % of current only moves vbuc
xpm6 vbuc vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 24 unit cascodes in parallel, since the narrow-width shift of Vt moves 40 mV over the corners
xnb vbuc vbuc bsrc vss sg13_lv_nmos w=7.2u l=4u ng=24 as=1.458p ad=1.368p ps=17.52u pd=16.32u
* about 5 R_b, in two segments
xrs1 bsrc bseg vss rppd w=0.5u l=135u b=0
xrs2 bseg vss vss rppd w=0.5u l=135u b=0

.ends lipcom_bias
