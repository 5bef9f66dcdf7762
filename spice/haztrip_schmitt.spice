* Haztrip Schmitt detector
.subckt haztrip_schmitt veh vss flag flag_b

* threshold detector
* Both kinds of device are thick-oxide, so their process and temperature shifts largely cancel in the trip.
xdetect sense veh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ length puts the trip near 0.52 V with the least spread over corners
xload_hold veh sense sense vss sky130_fd_pr__nfet_05v0_nvt w=0.84 l=1.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ native at zero bias, about 27 nA at ff, 70 C and 1.98 V

* boost load, off above the trip
* It adds hysteresis and makes the flag snap, because the load drops as soon as flag starts to rise.
xload_switch boost_top flag veh veh sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ low threshold to pass the boost current from a 0.45 V supply
xload_boost boost_top sense sense vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ half the hold load

* Schmitt inverter
xup_outer up_mid sense veh veh sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, so the crowbar current near the trip stays small at ff and 70 C
xup_inner trigger sense up_mid veh sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ low threshold to switch near 0.45 V, short to keep the sense load small
xup_feedback up_mid trigger vss veh sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, since the boost load sets most of the hysteresis, and long against leakage
xdown_inner trigger sense down_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ balanced with the inner PMOS
xdown_outer down_mid sense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same length as the outer PMOS
xdown_feedback down_mid trigger veh vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, matches the PMOS feedback

* output buffers
xflag_b_up flag_b trigger veh veh sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 1 um holds its leakage near 1 nA at ff and 70 C
xflag_b_down flag_b trigger vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ balanced with the PMOS
xflag_up flag flag_b veh veh sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as the first stage
xflag_down flag flag_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as the first stage

* estimated wire loads
csense_wire sense vss 2f
cboost_wire boost_top vss 1f
cup_mid_wire up_mid vss 1f
cdown_mid_wire down_mid vss 1f
ctrigger_wire trigger vss 2f
cflag_wire flag vss 5f
cflag_b_wire flag_b vss 5f
.ends haztrip_schmitt
