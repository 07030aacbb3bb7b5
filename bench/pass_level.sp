Stiltra pass level, one pass device into 1 fF, level 20 ns after the driven side switches, 1.80 V and 1.20 V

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
.subckt pfet d g s b w=0.63
x1 d g s b sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

vdd vpwr 0 1.8

* PFETs passing a 0
* The driven side starts at VDD, so the operating point puts the far side at VDD without initial conditions.
vlow low 0 pulse(1.8 0 0 10p 10p 30n 60n)
xhvt hvt_far 0 low vpwr pfet_hvt w=0.63
chvt hvt_far 0 1f
xplain plain_far 0 low vpwr pfet w=0.63
cplain plain_far 0 1f

* NFET passing a 1
vhigh high 0 pulse(0 1.8 0 10p 10p 30n 60n)
xn nfet_far vpwr high 0 nfet w=0.42
cn nfet_far 0 1f

.control
foreach vdd 1.8 1.2
  if $vdd = 1.8
    set supply = "1v80"
  else
    set supply = "1v20"
  end
  alter vdd dc = $vdd
  alter @vlow[pulse] = [ $vdd 0 0 10p 10p 30n 60n ]
  alter @vhigh[pulse] = [ 0 $vdd 0 10p 10p 30n 60n ]
  tran 10p 20n
  meas tran hvt_level find v(hvt_far) at=20n
  meas tran plain_level find v(plain_far) at=20n
  meas tran nfet_level find v(nfet_far) at=20n
  let figure = hvt_level / $vdd
  echo "pfet_hvt_passing_0_{$supply}_fraction = $&figure"
  let figure = plain_level / $vdd
  echo "pfet_passing_0_{$supply}_fraction = $&figure"
  let figure = nfet_level / $vdd
  echo "nfet_passing_1_{$supply}_fraction = $&figure"
  echo "pfet_hvt_passing_0_{$supply}_volts = $&hvt_level"
  echo "pfet_passing_0_{$supply}_volts = $&plain_level"
  echo "nfet_passing_1_{$supply}_volts = $&nfet_level"
end
.endc
.end
