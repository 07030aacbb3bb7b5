Stiltra cold corner, fa28 schematic carry and sum delays and static levels at 1.80 V and 1.20 V

* Models, temperature and the schematic netlist, put into the run folder by run_cases.sh
.include corner.spice
.include stiltra_sc8__fa28_1.spice
.option seed=1

* The schematic netlist gives no diffusion areas, so junction capacitance is missing inside the cell.
* Read these delays as a comparison between corners, not as the cell's timing.

vdd vpwr 0 1.8

* CIN to COUT with A=1 B=0
* Ramps of 125 ps end to end give the 100 ps 10-90% input slew.
vcin carry_cin 0 pulse(0 1.8 1n 125p 125p 10n 22n)
xcarry vpwr 0 carry_cin 0 0 vpwr vpwr carry_cout carry_sum stiltra_sc8__fa28_1
ccarry_cout carry_cout 0 5f
ccarry_sum carry_sum 0 5f

* A to SUM with B=0 CIN=0
va sum_a 0 pulse(0 1.8 1n 125p 125p 10n 22n)
xsum sum_a 0 0 0 0 vpwr vpwr sum_cout sum_sum stiltra_sc8__fa28_1
csum_cout sum_cout 0 5f
csum_sum sum_sum 0 5f

* Static levels
vstatic_a static_a 0 0
vstatic_b static_b 0 0
vstatic_cin static_cin 0 0
xstatic static_a static_b static_cin 0 0 vpwr vpwr static_cout static_sum stiltra_sc8__fa28_1
cstatic_cout static_cout 0 5f
cstatic_sum static_sum 0 5f

.control
foreach vdd 1.8 1.2
  if $vdd = 1.8
    set supply = "1v80"
  else
    set supply = "1v20"
  end
  alter vdd dc = $vdd
  alter @vcin[pulse] = [ 0 $vdd 1n 125p 125p 10n 22n ]
  alter @va[pulse] = [ 0 $vdd 1n 125p 125p 10n 22n ]

  * Static levels of all eight vectors
  set off_rail = 0
  set wrong = 0
  foreach vector 0 1 2 3 4 5 6 7
    let bit_a = floor($vector / 4)
    let bit_b = floor($vector / 2) - 2 * floor($vector / 4)
    let bit_cin = $vector - 2 * floor($vector / 2)
    alter vstatic_a dc = $&bit_a * $vdd
    alter vstatic_b dc = $&bit_b * $vdd
    alter vstatic_cin dc = $&bit_cin * $vdd
    op
    let ones = bit_a + bit_b + bit_cin
    let want_cout = floor(ones / 2)
    let want_sum = ones - 2 * floor(ones / 2)
    let cout_level = v(static_cout) / $vdd
    let sum_level = v(static_sum) / $vdd
    echo "cout_level_{$supply}_abc{$&bit_a}{$&bit_b}{$&bit_cin} = $&cout_level"
    echo "sum_level_{$supply}_abc{$&bit_a}{$&bit_b}{$&bit_cin} = $&sum_level"
    let off = (cout_level gt 0.1 and cout_level lt 0.9) + (sum_level gt 0.1 and sum_level lt 0.9)
    let bad = (abs(cout_level - want_cout) gt 0.5) + (abs(sum_level - want_sum) gt 0.5)
    let off = $off_rail + off
    let bad = $wrong + bad
    set off_rail = "$&off"
    set wrong = "$&bad"
  end
  echo "levels_off_rail_{$supply} = $off_rail"
  echo "levels_wrong_{$supply} = $wrong"

  * Delays
  let half = $vdd / 2
  set mid = "$&half"
  tran 1p 21n
  meas tran cin_cout_rise trig v(carry_cin) val=$mid rise=1 targ v(carry_cout) val=$mid rise=1
  meas tran cin_cout_fall trig v(carry_cin) val=$mid fall=1 targ v(carry_cout) val=$mid fall=1
  meas tran a_sum_rise trig v(sum_a) val=$mid rise=1 targ v(sum_sum) val=$mid rise=1
  meas tran a_sum_fall trig v(sum_a) val=$mid fall=1 targ v(sum_sum) val=$mid fall=1
  let figure = cin_cout_rise * 1e12
  echo "cin_cout_rise_{$supply}_ps = $&figure"
  let figure = cin_cout_fall * 1e12
  echo "cin_cout_fall_{$supply}_ps = $&figure"
  let figure = a_sum_rise * 1e12
  echo "a_sum_rise_{$supply}_ps = $&figure"
  let figure = a_sum_fall * 1e12
  echo "a_sum_fall_{$supply}_ps = $&figure"
end
.endc
.end
