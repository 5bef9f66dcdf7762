Haztrip V_STORE current at 1 kHz decisions
.include $ROOT/spice/haztrip.spice

* supplies through their source impedances
vstore_src store_src 0 dc {vdd}
rstore store_src vstore 10
cstore vstore 0 100n
veh_src eh_src 0 dc {vdd-0.095}
reh eh_src veh 10k
ceh veh 0 1n

* The zero-volt source reads the monitor's own supply current, so the kit-cell
* drivers and loads on the same pin are left out.
vmonitor vstore vstore_monitor dc 0

* 1 kHz clock, code 8 and trim word 32 through kit cells
vclk clk_src 0 pulse(0 {vdd} 0.5m 100p 100p 0.5m 1m)
xclk clk_src 0 0 vstore vstore clk sky130_fd_sc_hd__buf_2
vlow low 0 dc 0
vhigh high 0 dc {vdd}
xcode0 low 0 0 vstore vstore code0 sky130_fd_sc_hd__buf_2
xcode1 low 0 0 vstore vstore code1 sky130_fd_sc_hd__buf_2
xcode2 low 0 0 vstore vstore code2 sky130_fd_sc_hd__buf_2
xcode3 high 0 0 vstore vstore code3 sky130_fd_sc_hd__buf_2
xtrim0 low 0 0 vstore vstore trim0 sky130_fd_sc_hd__buf_2
xtrim1 low 0 0 vstore vstore trim1 sky130_fd_sc_hd__buf_2
xtrim2 low 0 0 vstore vstore trim2 sky130_fd_sc_hd__buf_2
xtrim3 low 0 0 vstore vstore trim3 sky130_fd_sc_hd__buf_2
xtrim4 low 0 0 vstore vstore trim4 sky130_fd_sc_hd__buf_2
xtrim5 high 0 0 vstore vstore trim5 sky130_fd_sc_hd__buf_2

* ls_en strobed for the two clock periods at the start of a search, inside the averaged window
vls ls_src 0 pwl(0 0 1.2m 0 1.2001m {vdd} 3.2m {vdd} 3.2001m 0)
xls ls_src 0 0 vstore vstore ls_en sky130_fd_sc_hd__buf_2

* monitor and its loads
xmonitor vstore_monitor veh 0 clk code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5 ls_en above eh_ok haztrip
xabove above 0 0 vstore vstore above_b sky130_fd_sc_hd__inv_1
xeh_ok eh_ok 0 0 vstore vstore eh_ok_b sky130_fd_sc_hd__inv_1

* Use Gear integration, because the trapezoidal rule rings in the supply
* current at every clock edge and biases a nanoampere average.
.option method=gear

.control
save i(vmonitor) v(above) v(eh_ok)
echo "current: six periods at 1 kHz, headroom 95 mV"
tran 1u 6m

* average over five whole periods after the first
* The sentinel catches a failed meas, which keeps its old value.
let i_avg = -1
meas tran i_avg avg i(vmonitor) from=1m to=6m
if i_avg lt -0.5
  echo "current: the average current measure failed"
else
  let i_store_avg_na = i_avg * 1e9
  echo "i_store_avg_na = $&i_store_avg_na"
end
.endc
.end
