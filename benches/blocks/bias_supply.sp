bias DC over supply: unit currents in OTA-like loads and VCM
* Each bias line drives two test units, one with its drain where an OTA tail sits
* (VDD/2 + 0.8 V) and one where an OTA output load sits (VDD/2).

.param vsupply={vdd}
VDD VDD 0 {vsupply}
VSS VSS 0 0
IREF VDD IREF 1u

XBIAS IREF VBP1 VBP2 VCM VDD VSS bias

* test units
XT1T VBP1T VBP1 VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XT1O VBP1O VBP1 VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XT2T VBP2T VBP2 VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XT2O VBP2O VBP2 VDD VDD sg13_hv_pmos w=10u l=2u ng=1
VT1T VBP1T 0 {vsupply/2+0.8}
VT1O VBP1O 0 {vsupply/2}
VT2T VBP2T 0 {vsupply/2+0.8}
VT2O VBP2O 0 {vsupply/2}

.control
set num_threads=1
foreach supply 2.7 3.3 3.6
  if $supply < 3
    set tag = vdd2v7
  else
    if $supply < 3.5
      set tag = vdd3v3
    else
      set tag = vdd3v6
    end
  end
  alterparam vsupply = $supply
  reset
  op
  let ibranch = (@n.xbias.xmnc1.nsg13_hv_nmos[ids] + @n.xbias.xmnc2.nsg13_hv_nmos[ids])*1e6
  let itest = i(vt1t) + i(vt1o) + i(vt2t) + i(vt2o)
  let idiv = (-@vdd[i] - itest)*1e6 - 1 - ibranch
  let iunit1t = i(vt1t)*1e6
  let iunit1o = i(vt1o)*1e6
  let iunit2t = i(vt2t)*1e6
  let iunit2o = i(vt2o)*1e6
  let vcm_err = (v(vcm) - $supply/2)*1e3
  echo "ibranch_ua_$tag = $&ibranch"
  echo "idivider_ua_$tag = $&idiv"
  echo "iunit1_tail_ua_$tag = $&iunit1t"
  echo "iunit1_out_ua_$tag = $&iunit1o"
  echo "iunit2_tail_ua_$tag = $&iunit2t"
  echo "iunit2_out_ua_$tag = $&iunit2o"
  echo "vbp1_$tag = $&v(vbp1)"
  echo "vbp2_$tag = $&v(vbp2)"
  echo "vcm_err_mv_$tag = $&vcm_err"
  echo "viref_$tag = $&v(iref)"
end
.endc
.end
