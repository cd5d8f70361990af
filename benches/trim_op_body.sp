* trim_op body: the production trim on the operating point, then the holds.
* Run by `bash benches/run_deck.sh benches/trim_op_body.sp trim_op` under
* signoff (one ngspice run a search, for each corner and mismatch sample).
*
* The specification's residual row: for the process corner of the run and
* its mismatch sample, the code is chosen at 27 C and 1.8 V, gain 64, inputs
* shorted (SHORT high), by a successive approximation over the eight bits on
* the operating point (keep a bit when the offset with it is still
* negative: each code step raises LSP - LSN by 50 uV), ended by a check of
* the neighbouring codes (design review R8). The code is then held at -40,
* 27 and 85 C and at 1.62, 1.8 and 1.98 V; the residual is the worst
* |offset| over the nine points, input-referred ((OUT - VCM) / 64).
* Prints: code, offset_27_uv (after the search), res_hold_uv at each of the
* nine holds with a note line naming its temperature and supply (design
* review R6), and residual_uv, the worst.
.param vin_p=0 vin_n=0 short=1
.param t7=1 t6=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
.param s1=0 s8=0 s64=1
* tighter tolerances than the default: the figure is microvolts on nodes
* near 0.9 V (abstol=1e-15 with these was tried: ngspice then accepted an
* operating point 4 uA out of balance at -40 C and 1.98 V)
.option reltol=1e-5 vntol=1e-8
.include $ROOT/benches/fe_fixture.inc

.control
* One loop of 20 operating points: steps 0-7 are the successive
* approximation (MSB first), steps 8-10 the neighbour check (code - 1, code,
* code + 1), steps 11-19 the nine holds of the chosen code. Each step sets
* the code x on the TRIM pins, the temperature and the supply, and runs op.
* Every vector the script keeps is made here, before the first analysis, so
* that it lives in the constant plot and each op's plot adds only v(out).
let step = 0
let code = 0
let w = 128
let x = 0
let vo = 0
let best = 0
let bestabs = 1
let tsel = 27
let vsel = 1.8
let r_uv = 0
let worst = 0
let offset_27_uv = 0
let b7 = 0
let b6 = 0
let b5 = 0
let b4 = 0
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
while step < 20
  * choose the code, temperature and supply of this step
  if step < 8
    let x = code + w
  end
  if step >= 8 and step < 11
    let x = code - 9 + step
  end
  if step = 11
    let code = best
    echo "code = $&code"
    let offset_27_uv = bestabs/64*1e6
    echo "offset_27_uv = $&offset_27_uv"
  end
  if step >= 11
    let x = code
    let tsel = -40
    if step >= 14
      let tsel = 27
    end
    if step >= 17
      let tsel = 85
    end
    let vsel = 1.62 + 0.18*(step - 11 - 3*floor((step - 11)/3))
  end
  if x >= 0 and x <= 255
    let b7 = floor(x/128) - 2*floor(x/256)
    let b6 = floor(x/64) - 2*floor(x/128)
    let b5 = floor(x/32) - 2*floor(x/64)
    let b4 = floor(x/16) - 2*floor(x/32)
    let b3 = floor(x/8) - 2*floor(x/16)
    let b2 = floor(x/4) - 2*floor(x/8)
    let b1 = floor(x/2) - 2*floor(x/4)
    let b0 = x - 2*floor(x/2)
    alterparam t7=$&b7
    alterparam t6=$&b6
    alterparam t5=$&b5
    alterparam t4=$&b4
    alterparam t3=$&b3
    alterparam t2=$&b2
    alterparam t1=$&b1
    alterparam t0=$&b0
    alterparam vdd=$&vsel
    reset
    * the temperature after reset: reset brings back the deck's .temp
    option temp=$&tsel
    op
    let vo = v(out) - v(vcm)
    * successive approximation: keep the bit while the offset is negative
    if step < 8
      if vo < 0
        let code = x
      end
      let w = w/2
    end
    * neighbour check (the search's own best at 27 C and 1.8 V)
    if step >= 8 and step < 11
      if abs(vo) < bestabs
        let bestabs = abs(vo)
        let best = x
      end
    end
    * holds: input-referred residual at each temperature and supply
    if step >= 11
      let r_uv = vo/64*1e6
      echo "note: hold at $&tsel C, $&vsel V: $&r_uv uV"
      echo "res_hold_uv = $&r_uv"
      if abs(r_uv) > worst
        let worst = abs(r_uv)
      end
    end
  end
  let step = step + 1
end
echo "residual_uv = $&worst"
.endc
.end
