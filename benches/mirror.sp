Cascoded mirrors at charge-pump current

* NMOS mirrors sink 100 uA at their output, PMOS mirrors source 100 uA
Vdd vdd 0 {vdd}

* 1:1 NMOS, ABBA
I1 vdd iin1 100u
B1 vcas1 0 V=v(iin1)+0.25
V1 out1 0 1.65
X1 iin1 out1 vcas1 0 mirror_n_abba

* 1:4 NMOS, BBABB
I2 vdd iin2 25u
B2 vcas2 0 V=v(iin2)+0.25
V2 out2 0 1.65
X2 iin2 out2 vcas2 0 mirror_n_1to4

* 1:1 NMOS, ABBA/BAAB
I3 vdd iin3 100u
B3 vcas3 0 V=v(iin3)+0.25
V3 out3 0 1.65
X3 iin3 out3 vcas3 0 mirror_n_centroid

* 1:1 PMOS, ABBA
I4 iin4 0 100u
B4 vcas4 0 V=v(iin4)-0.25
V4 out4 0 1.65
X4 iin4 out4 vcas4 vdd mirror_p_abba

* Pattern of the pump's sink group, 2:20:5, with the pump's currents
I5 vdd iin5 10u
B5 vcas5 0 V=v(iin5)+0.25
V5 out5 0 1.65
V6 out6 0 1.65
X5 iin5 out5 out6 vcas5 0 mirror_n_sink

* 1:1:1:1 PMOS, three outputs
I7 iin7 0 100u
B7 vcas7 0 V=v(iin7)-0.25
V7 out7 0 1.65
V8 out8 0 1.65
V9 out9 0 1.65
X7 iin7 out7 out8 out9 vcas7 vdd mirror_p_three

.control
op

* Expected output of each source: 100 uA, and 25 uA at the sink group's replica output
foreach k 1 2 3 4 5 6 7 8 9
  let target$k = 100e-6
end
let target6 = 25e-6
foreach k 1 2 3 4 5 6 7 8 9
  let error = abs(abs(i(V$k)) / target$k - 1) * 100
  echo "ratio_error_pct = $&error"
end

* Sweep each NMOS output over the pump's output range, the others held at 1.65 V
foreach k 1 2 3 5 6
  dc V$k 0.4 2.9 0.05
  meas dc centre find i(V$k) at=1.65
  let drift = vecmax(abs(i(V$k) - centre)) / abs(centre) * 100
  echo "sink_drift_pct = $&drift"
end
.endc
.end
