grainclk bias and pump nodes at their own operating point, for the start of the transistor loop
foreach node pg vg o1 da tail vr
  let value = v(xbias.$node)
  echo "bias_$node = $&value"
end
foreach node ib_vco ib_cp ib_dtc vpre
  let value = v($node)
  echo "bias_$node = $&value"
end
foreach node vbn sr s0 vbpc vbpr spr xn d0 d1 d2 d3 d4 sn sd dnl xp sp su upl rxn rsn rxp rsp vbp vrep da ta dump db tb presetb
  let value = v(xcp.$node)
  echo "bias_cp_$node = $&value"
end
let value = v(xdtc.vbp)
echo "bias_dtc_vbp = $&value"
.endc
.end
