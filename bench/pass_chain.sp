Stiltra pass chain, seven transmission gates in series against the same stages alone, tt 27 C 1.80 V

* Models and temperature, written into the run folder by run_cases.sh
.include corner.spice
.option seed=1

* Devices with the diffusion areas of the kit's xschem symbols
.subckt nfet d g s b w=0.42
x1 d g s b sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends
.subckt pfet_hvt d g s b w=0.63
x1 d g s b sky130_fd_pr__pfet_01v8_hvt w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

.subckt tgate a b vpwr vgnd
xn a vpwr b vgnd nfet w=0.42
xp a vgnd b vpwr pfet_hvt w=0.63
.ends
.subckt inverter a y vpwr vgnd
xn y a vgnd vgnd nfet w=0.65
xp y a vpwr vpwr pfet_hvt w=1.00
.ends

vdd vpwr 0 1.8

* Chain
vin in 0 pulse(0 1.8 100p 50p 50p 5n 10.2n)
xdriver in n0 vpwr 0 inverter
xg1 n0 n1 vpwr 0 tgate
xg2 n1 n2 vpwr 0 tgate
xg3 n2 n3 vpwr 0 tgate
xg4 n3 n4 vpwr 0 tgate
xg5 n4 n5 vpwr 0 tgate
xg6 n5 n6 vpwr 0 tgate
xg7 n6 n7 vpwr 0 tgate
c1 n1 0 1f
c2 n2 0 1f
c3 n3 0 1f
c4 n4 0 1f
c5 n5 0 1f
c6 n6 0 1f
xload n7 end vpwr 0 inverter

* Inner stage alone
* The next gate's far side is left open, so the load is that gate and 1 fF and nothing behind it.
vinner inner_in 0 pulse(1.8 0 100p 50p 50p 5n 10.2n)
xinner inner_in inner_out vpwr 0 tgate
cinner inner_out 0 1f
xinner_next inner_out inner_far vpwr 0 tgate

* Last stage alone
vlast last_in 0 pulse(1.8 0 100p 50p 50p 5n 10.2n)
xlast last_in last_out vpwr 0 tgate
xlast_load last_out last_end vpwr 0 inverter

.control
* Thresholds at 10, 50 and 90%
set low = 0.18
set mid = 0.9
set high = 1.62

* Chain
tran 1p 10.2n
meas tran in_fall_slew trig v(n0) val=$high fall=1 targ v(n0) val=$low fall=1
meas tran in_rise_slew trig v(n0) val=$low rise=1 targ v(n0) val=$high rise=1
meas tran chain_fall trig v(n0) val=$mid fall=1 targ v(n7) val=$mid fall=1
meas tran chain_rise trig v(n0) val=$mid rise=1 targ v(n7) val=$mid rise=1
meas tran end_fall_slew trig v(n7) val=$high fall=1 targ v(n7) val=$low fall=1
meas tran end_rise_slew trig v(n7) val=$low rise=1 targ v(n7) val=$high rise=1
let figure = in_fall_slew * 1e12
echo "chain_input_fall_slew_ps = $&figure"
let figure = in_rise_slew * 1e12
echo "chain_input_rise_slew_ps = $&figure"
let figure = chain_fall * 1e12
echo "chain_fall_delay_ps = $&figure"
let figure = chain_rise * 1e12
echo "chain_rise_delay_ps = $&figure"
let figure = end_fall_slew * 1e12
echo "chain_end_fall_slew_ps = $&figure"
let figure = end_rise_slew * 1e12
echo "chain_end_rise_slew_ps = $&figure"

* Stages alone
* Each tran opens a new plot and hides the vectors of the last one, so running values are kept in shell variables.
set chain_fall = "$&chain_fall"
set chain_rise = "$&chain_rise"
set slew_fall = "$&in_fall_slew"
set slew_rise = "$&in_rise_slew"
set passed_fall = 0
set passed_rise = 0
foreach stage 1 2 3 4 5 6 7
  let ramp_fall = $slew_fall / 0.8
  let ramp_rise = $slew_rise / 0.8
  alter @vinner[pulse] = [ 1.8 0 100p $&ramp_fall $&ramp_rise 5n 10.2n ]
  alter @vlast[pulse] = [ 1.8 0 100p $&ramp_fall $&ramp_rise 5n 10.2n ]
  tran 1p 10.2n
  meas tran inner_fall trig v(inner_in) val=$mid fall=1 targ v(inner_out) val=$mid fall=1
  meas tran inner_rise trig v(inner_in) val=$mid rise=1 targ v(inner_out) val=$mid rise=1
  meas tran inner_fall_slew trig v(inner_out) val=$high fall=1 targ v(inner_out) val=$low fall=1
  meas tran inner_rise_slew trig v(inner_out) val=$low rise=1 targ v(inner_out) val=$high rise=1
  meas tran last_fall trig v(last_in) val=$mid fall=1 targ v(last_out) val=$mid fall=1
  meas tran last_rise trig v(last_in) val=$mid rise=1 targ v(last_out) val=$mid rise=1
  if $stage = 1
    let figure = inner_fall * 1e12
    echo "stage_inner_fall_delay_ps = $&figure"
    let figure = inner_rise * 1e12
    echo "stage_inner_rise_delay_ps = $&figure"
    let figure = last_fall * 1e12
    echo "stage_last_fall_delay_ps = $&figure"
    let figure = last_rise * 1e12
    echo "stage_last_rise_delay_ps = $&figure"
    let sum_fall = 6 * inner_fall + last_fall
    let sum_rise = 6 * inner_rise + last_rise
    let figure = sum_fall * 1e12
    echo "stage_sum_fall_delay_ps = $&figure"
    let figure = sum_rise * 1e12
    echo "stage_sum_rise_delay_ps = $&figure"
    let figure = $chain_fall / sum_fall
    echo "chain_to_sum_fall_ratio = $&figure"
    let figure = $chain_rise / sum_rise
    echo "chain_to_sum_rise_ratio = $&figure"
  end
  if $stage < 7
    let passed_fall = $passed_fall + inner_fall
    let passed_rise = $passed_rise + inner_rise
    set slew_fall = "$&inner_fall_slew"
    set slew_rise = "$&inner_rise_slew"
  else
    let passed_fall = $passed_fall + last_fall
    let passed_rise = $passed_rise + last_rise
  end
  set passed_fall = "$&passed_fall"
  set passed_rise = "$&passed_rise"
end

* Stage slews passed along, as a timer chains them
let figure = $passed_fall * 1e12
echo "passed_slew_sum_fall_delay_ps = $&figure"
let figure = $passed_rise * 1e12
echo "passed_slew_sum_rise_delay_ps = $&figure"
let figure = $chain_fall / $passed_fall
echo "chain_to_passed_slew_fall_ratio = $&figure"
let figure = $chain_rise / $passed_rise
echo "chain_to_passed_slew_rise_ratio = $&figure"
.endc
.end
