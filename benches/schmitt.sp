Haztrip Schmitt detector and level shifter on a V_EH ramp

* supplies through their source impedances
vstore_src store_src 0 dc {vdd}
rstore store_src vstore 10
cstore vstore 0 100n

* V_EH ramps slowly through the trip region and quickly elsewhere
.param ramp_low=0.3 ramp_high=0.8
veh_src eh_src 0 pwl(0 0 0.1m 0 0.2m {ramp_low} 5.2m {ramp_high} 5.7m {vdd} 6.0m {vdd}
+ 6.5m {ramp_high} 11.5m {ramp_low} 11.6m 0 11.8m 0)
reh eh_src veh 10k
ceh veh 0 1n

* The zero-volt source reads the detector's own current from V_EH.
vdetector veh veh_detector dc 0

* ls_en strobed for 2 us every 50 us through a kit cell
vstrobe strobe_src 0 pulse(0 {vdd} 20u 100p 100p 2u 50u)
xstrobe strobe_src 0 0 vstore vstore ls_en sky130_fd_sc_hd__buf_2

* detector, shifter and the output load
xschmitt veh_detector 0 flag flag_b haztrip_schmitt
xshifter vstore 0 flag flag_b ls_en eh_ok haztrip_level_shifter
xload eh_ok 0 0 vstore vstore eh_ok_b sky130_fd_sc_hd__inv_1

.csparam supply={vdd}

* Use Gear integration, because the trapezoidal rule rings by about 1.5 uA in
* the detector current on the ramp and swamps its few nanoamperes.
.option method=gear

.control
save v(veh) v(flag) v(eh_ok) i(vdetector)
echo "schmitt: V_EH ramp 0 V to V_STORE and back, 11.8 ms"
tran 2u 11.8m

* Set a sentinel before every measure and test it afterwards, because
* a failed meas leaves the vector at its previous value.
let half_eh = v(veh) / 2
let ok = 1

* rising and falling trips of the V_EH-domain flag
let t_rise = -1
meas tran t_rise when v(flag)=half_eh rise=1 from=0.2m to=6.0m
let trip_rise = -1
if t_rise gt 0
  meas tran trip_rise find v(veh) at=$&t_rise
end
let t_fall = -1
meas tran t_fall when v(flag)=half_eh fall=1 from=6.0m to=11.5m
let trip_fall = -1
if t_fall gt 0
  meas tran trip_fall find v(veh) at=$&t_fall
end
if trip_rise gt 0
  echo "trip_rise_v = $&trip_rise"
else
  echo "schmitt: rising trip not found"
  let ok = 0
end
if trip_fall gt 0
  echo "trip_fall_v = $&trip_fall"
else
  echo "schmitt: falling trip not found"
  let ok = 0
end

* Judge eh_ok near the end of each strobe against the flag state that the
* measured trips predict. Points within 25 mV of a trip are not judged, since
* the flag may still be settling there. eh_ok must also stay low between strobes.
* The detector current is averaged over each gap between strobes, which leaves
* out the spikes that the shifter inputs couple back at every strobe edge.
let first = 20u
let period = 50u
let width = 2u
let turn = 6.0m
let guard = 0.025
let threshold = supply / 2
let strobes = floor((11.8m - first) / period)
let errors = 0
let judged = 0
let i_max = -1

* check eh_ok before the first strobe
let leak_high = -1e9
meas tran leak_high max v(eh_ok) from=0 to=$&first
if leak_high lt -1e8
  echo "schmitt: a measure failed before the first strobe"
  let ok = 0
end
if leak_high gt threshold
  let errors = errors + 1
  echo "schmitt: eh_ok high before the first strobe"
end

let k = 0
while k lt strobes
  let t_on = first + k * period
  let t_sample = t_on + width - 0.1u
  let t_quiet = t_on + width + 0.2u
  let t_next = t_on + period

  let level = -1e9
  meas tran level find v(eh_ok) at=$&t_sample
  let flag_level = -1e9
  meas tran flag_level find v(flag) at=$&t_sample
  let v_sample = -1e9
  meas tran v_sample find v(veh) at=$&t_sample
  let leak_high = -1e9
  meas tran leak_high max v(eh_ok) from=$&t_quiet to=$&t_next
  let i_mean = -1e9
  meas tran i_mean avg i(vdetector) from=$&t_quiet to=$&t_next
  if level lt -1e8 | flag_level lt -1e8 | v_sample lt -1e8 | leak_high lt -1e8 | i_mean lt -1e8
    echo "schmitt: a measure failed at strobe $&k"
    let ok = 0
  end

  if ok
    echo "schmitt: transfer at $&t_sample s: V_EH $&v_sample V, flag $&flag_level V, eh_ok $&level V"
    if t_sample lt turn
      let trip = trip_rise
    else
      let trip = trip_fall
    end
    if abs(v_sample - trip) gt guard
      let expected = v_sample gt trip
      let seen = level gt threshold
      let judged = judged + 1
      if expected ne seen
        let errors = errors + 1
        echo "schmitt: strobe $&k at V_EH $&v_sample V gave eh_ok $&level V"
      end
    end
    if leak_high gt threshold
      let errors = errors + 1
      echo "schmitt: eh_ok high between strobes after strobe $&k"
    end
    if i_mean gt i_max
      let i_max = i_mean
    end
  end
  let k = k + 1
end

* Report figures only when every measure they rest on succeeded.
if ok
  let i_veh_max_na = i_max * 1e9
  echo "schmitt: $&judged of $&strobes strobes judged"
  echo "flag_errors = $&errors"
  echo "i_veh_max_na = $&i_veh_max_na"
end
.endc
.end
