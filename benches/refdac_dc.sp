refdac transfer over all 128 codes
.include cells/refdac.spice

* SUPPLY
Vdd vdd 0 {vdd}

* CTLE COMMON MODE
* The CTLE's tap, about 10 kohm from its outputs, at the 0.30 V the chains are centred on.
Vcm src_cm 0 0.3
XRCM src_cm vcm 0 rppd w=1u l=38u b=0 m=1

* CODE BITS
Vc0 d0 0 0
Vc1 d1 0 0
Vc2 d2 0 0
Vc3 d3 0 0
Vc4 d4 0 0
Vc5 d5 0 0
Vc6 d6 0 0
XRC0 d0 c0 0 rppd w=1u l=4u b=0 m=1
XRC1 d1 c1 0 rppd w=1u l=4u b=0 m=1
XRC2 d2 c2 0 rppd w=1u l=4u b=0 m=1
XRC3 d3 c3 0 rppd w=1u l=4u b=0 m=1
XRC4 d4 c4 0 rppd w=1u l=4u b=0 m=1
XRC5 d5 c5 0 rppd w=1u l=4u b=0 m=1
XRC6 d6 c6 0 rppd w=1u l=4u b=0 m=1

* DAC
XDAC c0 c1 c2 c3 c4 c5 c6 refp refn vcm vdd 0 refdac

* SLICER REFERENCE GATES
* One even and one odd slicer sit on each output, with the tail near vdd as in evaluation.
XMLP1 vdd refp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMLP2 vdd refp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMLN1 vdd refn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMLN2 vdd refn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u

.control
op
let high = v(vdd)
set high = "$&high"
destroy
setplot const
let diff = vector(128)
let common = vector(128)
let supply = vector(128)
echo "code diff_mv" > refdac_dc_transfer.txt

* CODE SWEEP
let code = 0
while code < 128
  let rest = code
  let bit = 0
  while bit < 7
    let level = $high * (rest % 2)
    alter vc$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end

  op
  let vdiff = (v(refp) - v(refn)) * 1000
  let const.diff[code] = vdiff
  let const.common[code] = (v(refp) + v(refn)) * 500
  let const.supply[code] = -i(vdd) * v(vdd) * 1000
  echo "$&code $&vdiff" >> refdac_dc_transfer.txt
  destroy
  setplot const
  let code = code + 1
end

* FIGURES
* The negative range is printed as a magnitude, so both ends take a min row.
let step = diff[1,127] - diff[0,126]
let step_max = vecmax(step)
let step_min = vecmin(step)
let range_pos = diff[127]
let range_neg = -diff[0]
let cm = common[64]
let power = vecmax(supply)
echo "step_max_mv = $&step_max"
echo "step_min_mv = $&step_min"
echo "range_pos_mv = $&range_pos"
echo "range_neg_mv = $&range_neg"
echo "cm_mv = $&cm"
echo "power_mw = $&power"
quit
.endc
.end
