latskew delay DAC: vctrl at every code, printed to vctrl.txt in code order
.include ../circuit/latskew.spice

* supply
VDD vdd 0 {vdd}

* code pins, each vdd times its bit, set by alter in the sweep
EC5 code5 0 vdd 0 0
EC4 code4 0 vdd 0 0
EC3 code3 0 vdd 0 0
EC2 code2 0 vdd 0 0
EC1 code1 0 vdd 0 0
EC0 code0 0 vdd 0 0

* The operating point of every code goes straight to gmin stepping, because the direct
* iteration never converges on the tree's floating branches.
.option noopiter

* channel B's DAC
* Its load, the gate of the delay cell's trimmed NMOS, draws no DC current, so the operating
* point of the DAC alone gives vctrl at each code.
XDAC code5 code4 code3 code2 code1 code0 vctrl vdd 0 delay_dac

.control
let vctrl_mv = vector(64)
let code = 0
let bit = 0
foreach each 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  * set the code pins, MSB first
  let code = $each
  let bit = floor(code/32)
  alter @ec5[gain] = $&bit
  let bit = floor(code/16) - 2*floor(code/32)
  alter @ec4[gain] = $&bit
  let bit = floor(code/8) - 2*floor(code/16)
  alter @ec3[gain] = $&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alter @ec2[gain] = $&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alter @ec1[gain] = $&bit
  let bit = code - 2*floor(code/2)
  alter @ec0[gain] = $&bit

  op
  let vctrl_mv[code] = 1000*v(vctrl)
  let vctrl = v(vctrl)
  print vctrl >> vctrl.txt
end

* steps between neighbouring codes
let steps = vctrl_mv[1,63] - vctrl_mv[0,62]
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let vctrl_0_v = vctrl_mv[0]/1000
let vctrl_63_v = vctrl_mv[63]/1000
print step_min_mv step_max_mv vctrl_0_v vctrl_63_v
.endc
.end
