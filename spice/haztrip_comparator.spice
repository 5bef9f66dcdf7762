* Haztrip comparator

* Input unit: one code step of width, in series with its own source switch
* L = 2 um keeps the channel charge that forms at the clock edge small next to
* the integrated charge, and the switch at twice the width never limits the unit.
.subckt haztrip_comparator_unit d g cs en vss
xinput d g s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xswitch s en cs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends haztrip_comparator_unit

* Base unit: four input units drawn as one device, switch scaled alike
.subckt haztrip_comparator_base d g cs en vss
xinput d g s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xswitch s en cs vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
.ends haztrip_comparator_base

* Trim unit: about a fifth of an input unit in current, for a step near 2 mV
.subckt haztrip_comparator_trim d g cs en vss
xinput d g s vss sky130_fd_pr__nfet_01v8_lvt w=0.62 l=2 as=0.1798 ad=0.1798 ps=1.82 pd=1.82
xswitch s en cs vss sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 as=0.3596 ad=0.3596 ps=3.06 pd=3.06
.ends haztrip_comparator_trim

.subckt haztrip_comparator vstore vss veh clk code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5 outp outn

* code complements for the reference-side partners
* Strong, so the partner gates recover from the clock-edge kick as fast as the
* sense-side gates behind their kit buffers.
xcodep0 code0_b code0 vstore vstore sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcoden0 code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcodep1 code1_b code1 vstore vstore sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcoden1 code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcodep2 code2_b code2 vstore vstore sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcoden2 code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcodep3 code3_b code3 vstore vstore sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcoden3 code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* sense base, 152 um, gates on V_EH
xsense_base0 ds veh cs vstore vss haztrip_comparator_base
xsense_base1 ds veh cs vstore vss haztrip_comparator_base
xsense_base2 ds veh cs vstore vss haztrip_comparator_base
xsense_base3 ds veh cs vstore vss haztrip_comparator_base
xsense_base4 ds veh cs vstore vss haztrip_comparator_base
xsense_base5 ds veh cs vstore vss haztrip_comparator_base
xsense_base6 ds veh cs vstore vss haztrip_comparator_base
xsense_base7 ds veh cs vstore vss haztrip_comparator_base
xsense_base8 ds veh cs vstore vss haztrip_comparator_base
xsense_base9 ds veh cs vstore vss haztrip_comparator_base
xsense_base10 ds veh cs vstore vss haztrip_comparator_base
xsense_base11 ds veh cs vstore vss haztrip_comparator_base
xsense_base12 ds veh cs vstore vss haztrip_comparator_base
xsense_base13 ds veh cs vstore vss haztrip_comparator_base
xsense_base14 ds veh cs vstore vss haztrip_comparator_base
xsense_base15 ds veh cs vstore vss haztrip_comparator_base
xsense_base16 ds veh cs vstore vss haztrip_comparator_base
xsense_base17 ds veh cs vstore vss haztrip_comparator_base
xsense_base18 ds veh cs vstore vss haztrip_comparator_base

* reference base, 114 um, gates on V_STORE
* The sense side is the wider, so the trips sit at positive headrooms once
* trimmed. At word 32 this difference leaves code 8 near 75 mV, about 25 mV low.
xref_base0 dr vstore cs vstore vss haztrip_comparator_base
xref_base1 dr vstore cs vstore vss haztrip_comparator_base
xref_base2 dr vstore cs vstore vss haztrip_comparator_base
xref_base3 dr vstore cs vstore vss haztrip_comparator_base
xref_base4 dr vstore cs vstore vss haztrip_comparator_base
xref_base5 dr vstore cs vstore vss haztrip_comparator_base
xref_base6 dr vstore cs vstore vss haztrip_comparator_base
xref_base7 dr vstore cs vstore vss haztrip_comparator_base
xref_base8 dr vstore cs vstore vss haztrip_comparator_base
xref_base9 dr vstore cs vstore vss haztrip_comparator_base
xref_base10 dr vstore cs vstore vss haztrip_comparator_base
xref_base11 dr vstore cs vstore vss haztrip_comparator_base
xref_base12 dr vstore cs vstore vss haztrip_comparator_base
xref_base13 dr vstore cs vstore vss haztrip_comparator_base
xref_base_unit dr vstore cs vstore vss haztrip_comparator_unit

* code units on the sense side, each with a partner on the reference side
* A partner conducts while its bit is low, so the conducting width stays 2 x 15 units.
xsense_code0_0 ds veh cs code0 vss haztrip_comparator_unit
xref_code0_0 dr vstore cs code0_b vss haztrip_comparator_unit
xsense_code1_0 ds veh cs code1 vss haztrip_comparator_unit
xref_code1_0 dr vstore cs code1_b vss haztrip_comparator_unit
xsense_code1_1 ds veh cs code1 vss haztrip_comparator_unit
xref_code1_1 dr vstore cs code1_b vss haztrip_comparator_unit
xsense_code2_0 ds veh cs code2 vss haztrip_comparator_unit
xref_code2_0 dr vstore cs code2_b vss haztrip_comparator_unit
xsense_code2_1 ds veh cs code2 vss haztrip_comparator_unit
xref_code2_1 dr vstore cs code2_b vss haztrip_comparator_unit
xsense_code2_2 ds veh cs code2 vss haztrip_comparator_unit
xref_code2_2 dr vstore cs code2_b vss haztrip_comparator_unit
xsense_code2_3 ds veh cs code2 vss haztrip_comparator_unit
xref_code2_3 dr vstore cs code2_b vss haztrip_comparator_unit
xsense_code3_0 ds veh cs code3 vss haztrip_comparator_unit
xref_code3_0 dr vstore cs code3_b vss haztrip_comparator_unit
xsense_code3_1 ds veh cs code3 vss haztrip_comparator_unit
xref_code3_1 dr vstore cs code3_b vss haztrip_comparator_unit
xsense_code3_2 ds veh cs code3 vss haztrip_comparator_unit
xref_code3_2 dr vstore cs code3_b vss haztrip_comparator_unit
xsense_code3_3 ds veh cs code3 vss haztrip_comparator_unit
xref_code3_3 dr vstore cs code3_b vss haztrip_comparator_unit
xsense_code3_4 ds veh cs code3 vss haztrip_comparator_unit
xref_code3_4 dr vstore cs code3_b vss haztrip_comparator_unit
xsense_code3_5 ds veh cs code3 vss haztrip_comparator_unit
xref_code3_5 dr vstore cs code3_b vss haztrip_comparator_unit
xsense_code3_6 ds veh cs code3 vss haztrip_comparator_unit
xref_code3_6 dr vstore cs code3_b vss haztrip_comparator_unit
xsense_code3_7 ds veh cs code3 vss haztrip_comparator_unit
xref_code3_7 dr vstore cs code3_b vss haztrip_comparator_unit

* trim units on the reference side, binary 1 to 32
xtrim0_0 dr vstore cs trim0 vss haztrip_comparator_trim
xtrim1_0 dr vstore cs trim1 vss haztrip_comparator_trim
xtrim1_1 dr vstore cs trim1 vss haztrip_comparator_trim
xtrim2_0 dr vstore cs trim2 vss haztrip_comparator_trim
xtrim2_1 dr vstore cs trim2 vss haztrip_comparator_trim
xtrim2_2 dr vstore cs trim2 vss haztrip_comparator_trim
xtrim2_3 dr vstore cs trim2 vss haztrip_comparator_trim
xtrim3_0 dr vstore cs trim3 vss haztrip_comparator_trim
xtrim3_1 dr vstore cs trim3 vss haztrip_comparator_trim
xtrim3_2 dr vstore cs trim3 vss haztrip_comparator_trim
xtrim3_3 dr vstore cs trim3 vss haztrip_comparator_trim
xtrim3_4 dr vstore cs trim3 vss haztrip_comparator_trim
xtrim3_5 dr vstore cs trim3 vss haztrip_comparator_trim
xtrim3_6 dr vstore cs trim3 vss haztrip_comparator_trim
xtrim3_7 dr vstore cs trim3 vss haztrip_comparator_trim
xtrim4_0 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_1 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_2 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_3 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_4 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_5 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_6 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_7 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_8 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_9 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_10 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_11 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_12 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_13 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_14 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim4_15 dr vstore cs trim4 vss haztrip_comparator_trim
xtrim5_0 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_1 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_2 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_3 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_4 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_5 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_6 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_7 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_8 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_9 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_10 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_11 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_12 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_13 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_14 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_15 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_16 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_17 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_18 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_19 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_20 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_21 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_22 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_23 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_24 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_25 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_26 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_27 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_28 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_29 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_30 dr vstore cs trim5 vss haztrip_comparator_trim
xtrim5_31 dr vstore cs trim5 vss haztrip_comparator_trim

* drain-capacitance dummies, switched off
* The reference side lacks 38 um of base against the sense side, and the sense
* side lacks the 39 um of trim units.
xref_dummy0 dr vstore cs vss vss haztrip_comparator_base
xref_dummy1 dr vstore cs vss vss haztrip_comparator_base
xref_dummy2 dr vstore cs vss vss haztrip_comparator_base
xref_dummy3 dr vstore cs vss vss haztrip_comparator_base
xref_dummy_unit0 dr vstore cs vss vss haztrip_comparator_unit
xref_dummy_unit1 dr vstore cs vss vss haztrip_comparator_unit
xref_dummy_unit2 dr vstore cs vss vss haztrip_comparator_unit
xsense_dummy0 ds veh sense_dummy0 vss sky130_fd_pr__nfet_01v8_lvt w=13.02 l=2 as=3.776 ad=3.776 ps=26.62 pd=26.62
xsense_dummy_switch0 sense_dummy0 vss cs vss sky130_fd_pr__nfet_01v8 w=26.04 l=0.15 as=7.552 ad=7.552 ps=52.66 pd=52.66
xsense_dummy1 ds veh sense_dummy1 vss sky130_fd_pr__nfet_01v8_lvt w=13.02 l=2 as=3.776 ad=3.776 ps=26.62 pd=26.62
xsense_dummy_switch1 sense_dummy1 vss cs vss sky130_fd_pr__nfet_01v8 w=26.04 l=0.15 as=7.552 ad=7.552 ps=52.66 pd=52.66
xsense_dummy2 ds veh sense_dummy2 vss sky130_fd_pr__nfet_01v8_lvt w=13.02 l=2 as=3.776 ad=3.776 ps=26.62 pd=26.62
xsense_dummy_switch2 sense_dummy2 vss cs vss sky130_fd_pr__nfet_01v8 w=26.04 l=0.15 as=7.552 ad=7.552 ps=52.66 pd=52.66

* tail
* Sets the step near 10 mV at typical: the common source falls to about 0.5 V,
* so the input overdrive follows V_STORE more than the tail.
xtail cs clk vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58

* integration capacitors, MOS, 1.4 pF a side
* Each input array discharges its drain over about a nanosecond, so the
* decision follows the currents and not the charge injected at the clock edge.
xcap_ds0 vss ds vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_ds1 vss ds vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_ds2 vss ds vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_ds3 vss ds vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_dr0 vss dr vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_dr1 vss dr vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_dr2 vss dr vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcap_dr3 vss dr vss vss sky130_fd_pr__nfet_01v8 w=7 l=6 as=2.03 ad=2.03 ps=14.58 pd=14.58

* cross-coupled latch
xlatch_np outp outn ds vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_nn outn outp dr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_pp outp outn vstore vstore sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_pn outn outp vstore vstore sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* precharge while clk is low
xreset_outp outp clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xreset_outn outn clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xreset_ds ds clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xreset_dr dr clk vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* estimated wire loads, removed once the block is drawn
cwire_ds ds vss 10f
cwire_dr dr vss 10f
cwire_cs cs vss 10f
cwire_outp outp vss 3f
cwire_outn outn vss 3f
.ends haztrip_comparator
