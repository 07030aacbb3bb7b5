Stiltra fa14 output swing over the eight input vectors, as fractions of VDD

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* Inputs through our own inverters, so the adder's inputs see a real driver.
* Each source is the complement of its input: CIN toggles every 10 ns, B
* every 20 ns and A every 40 ns, so slot k holds the vector k = 4A + 2B + CIN.
vcin cin_n 0 pulse({vdd} 0 10n 50p 50p 9.95n 20n)
vb b_n 0 pulse({vdd} 0 20n 50p 50p 19.95n 40n)
va a_n 0 pulse({vdd} 0 40n 50p 50p 39.95n 80n)
xcin cin_n vgnd vgnd vpwr vpwr cin stiltra_sc8__inv_1
xb b_n vgnd vgnd vpwr vpwr b stiltra_sc8__inv_1
xa a_n vgnd vgnd vpwr vpwr a stiltra_sc8__inv_1

xdut a b cin vgnd vgnd vpwr vpwr cout sum stiltra_sc8__fa14_1

* A fan-out of one inverter on each output
xload_cout cout vgnd vgnd vpwr vpwr cout_n stiltra_sc8__inv_1
xload_sum sum vgnd vgnd vpwr vpwr sum_n stiltra_sc8__inv_1

.control
tran 10p 80n
linearize v(sum) v(cout) v(vpwr)
let worst_high = 2
let worst_low = -1
let k = 0
repeat 8
  let index = floor((k * 10n + 9.5n) / 10p + 0.5)
  let a = floor(k / 4)
  let b = floor(k / 2) - 2 * floor(k / 4)
  let c = k - 2 * floor(k / 2)
  let total = a + b + c
  let sum_high = total - 2 * floor(total / 2)
  let cout_high = floor(total / 2)
  let sum_level = v(sum)[$&index] / v(vpwr)[$&index]
  let cout_level = v(cout)[$&index] / v(vpwr)[$&index]
  if sum_high = 1
    if sum_level < worst_high
      let worst_high = sum_level
    end
  else
    if sum_level > worst_low
      let worst_low = sum_level
    end
  end
  if cout_high = 1
    if cout_level < worst_high
      let worst_high = cout_level
    end
  else
    if cout_level > worst_low
      let worst_low = cout_level
    end
  end
  let k = k + 1
end
echo "worst_high = $&worst_high"
echo "worst_low = $&worst_low"
.endc
.end
