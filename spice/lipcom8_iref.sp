* LIPCOM8 shared iref mirror: the reference legs and the DAC cascode bias of all eight DACs
.subckt lipcom8_iref iref vbu vbuc vssd

* reference legs
* The 17 legs of the single channel's mirror, so I_unit stays 2/17 of iref. Every DAC sink and
* these legs return on vssd, which carries no other current, and vbu carries 521 sink gates.
* input resistor as in the single channel
xrin iref vbr vssd rppd w=1u l=10u b=0
* reference cascode, a diode on the sink
xnc1 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc2 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc3 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc4 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc5 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc6 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc7 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc8 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc9 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc10 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc11 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc12 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc13 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc14 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc15 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc16 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc17 vbr vbr vbu vssd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* reference sink, long for matching
xnm1 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm2 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm3 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm4 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm5 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm6 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm7 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm8 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm9 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm10 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm11 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm12 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm13 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm14 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm15 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm16 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm17 vbu vbu vssd vssd sg13_lv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* DAC cascode bias
* The leg current comes from the shared bias into vbuc. The diode and its resistors sit on vssd, so
* vbuc is referred to the ground of the DAC sinks.
xnb vbuc vbuc bsrc vssd sg13_lv_nmos w=7.2u l=4u ng=24 as=1.458p ad=1.368p ps=17.52u pd=16.32u
xrs1 bsrc bseg vssd rppd w=0.5u l=135u b=0
xrs2 bseg vssd vssd rppd w=0.5u l=135u b=0
.ends lipcom8_iref
