* buf32 mc: offset in unity gain at three input levels and two codes, and the offset trim
VDD vdd 0 {vdd}
IBIAS vdd ibias 1u
VIN inp step 0
* the latch bench's step source, kept here at 0 V so that both decks hand the solver the same circuit
VSTEP step 0 dc 0

* code of each bank as a voltage, turned into bits of 0 V or VDD
VCODE1 code1 0 0
VCODE2 code2 0 0
BA0 rgd1_0 0 v = v(vdd) * (floor(v(code1)) - 2 * floor(v(code1) / 2))
BA1 rgd1_1 0 v = v(vdd) * (floor(v(code1) / 2) - 2 * floor(v(code1) / 4))
BA2 rgd1_2 0 v = v(vdd) * (floor(v(code1) / 4) - 2 * floor(v(code1) / 8))
BA3 rgd1_3 0 v = v(vdd) * (floor(v(code1) / 8) - 2 * floor(v(code1) / 16))
BA4 rgd1_4 0 v = v(vdd) * floor(v(code1) / 16)
BB0 rgd2_0 0 v = v(vdd) * (floor(v(code2)) - 2 * floor(v(code2) / 2))
BB1 rgd2_1 0 v = v(vdd) * (floor(v(code2) / 2) - 2 * floor(v(code2) / 4))
BB2 rgd2_2 0 v = v(vdd) * (floor(v(code2) / 4) - 2 * floor(v(code2) / 8))
BB3 rgd2_3 0 v = v(vdd) * (floor(v(code2) / 8) - 2 * floor(v(code2) / 16))
BB4 rgd2_4 0 v = v(vdd) * floor(v(code2) / 16)

XDUT vdd 0 inp out out ibias rgd1_0 rgd1_1 rgd1_2 rgd1_3 rgd1_4 rgd2_0 rgd2_1 rgd2_2 rgd2_3 rgd2_4 buf32

* longest routing line and panel load, as in the latch bench
* Neither carries dc current, but their nodes change the solver's path, so a mismatch sample with more
* than one dc point (a latched one) can land on another point than without them.
RROUTE out line {{charge.rate_pct.line}}
RLOAD line cap {{charge.rate_pct.ohms}}
CLOAD cap 0 {{charge.rate_pct.farads}}

.control
* The code voltages sit half a step above each whole code, so that floor() never meets an edge. Each
* offset is an operating point of its own, solved from nothing.
setplot const
let offset_zero = 0

* code 0
alter vcode1 dc = {{offset_low_code0_mv.code}} + 0.5
alter vcode2 dc = {{offset_low_code0_mv.code}} + 0.5
alter vin dc = {{offset_low_code0_mv.level}}
op
let offset_low_code0_mv = 1e3 * (v(out) - v(inp))
print offset_low_code0_mv
destroy all
alter vcode1 dc = {{offset_mid_code0_mv.code}} + 0.5
alter vcode2 dc = {{offset_mid_code0_mv.code}} + 0.5
alter vin dc = {{offset_mid_code0_mv.level}}
op
let offset_mid_code0_mv = 1e3 * (v(out) - v(inp))
print offset_mid_code0_mv
set point_plot = $curplot
setplot const
let offset_zero = {$point_plot}.offset_mid_code0_mv
destroy all
alter vcode1 dc = {{offset_high_code0_mv.code}} + 0.5
alter vcode2 dc = {{offset_high_code0_mv.code}} + 0.5
alter vin dc = {{offset_high_code0_mv.level}}
op
let offset_high_code0_mv = 1e3 * (v(out) - v(inp))
print offset_high_code0_mv
destroy all

* code 31
alter vcode1 dc = {{offset_low_code31_mv.code}} + 0.5
alter vcode2 dc = {{offset_low_code31_mv.code}} + 0.5
alter vin dc = {{offset_low_code31_mv.level}}
op
let offset_low_code31_mv = 1e3 * (v(out) - v(inp))
print offset_low_code31_mv
destroy all
alter vcode1 dc = {{offset_mid_code31_mv.code}} + 0.5
alter vcode2 dc = {{offset_mid_code31_mv.code}} + 0.5
alter vin dc = {{offset_mid_code31_mv.level}}
op
let offset_mid_code31_mv = 1e3 * (v(out) - v(inp))
print offset_mid_code31_mv
destroy all
alter vcode1 dc = {{offset_high_code31_mv.code}} + 0.5
alter vcode2 dc = {{offset_high_code31_mv.code}} + 0.5
alter vin dc = {{offset_high_code31_mv.level}}
op
let offset_high_code31_mv = 1e3 * (v(out) - v(inp))
print offset_high_code31_mv
destroy all

* Offset trim. The difference d = RGD1 - RGD2 runs from -31 to 31 (RGD1 = d or RGD2 = -d, the other at
* 0). d = 0 is the code-0 operating point at the trim's level, measured above. The search tries d = 1
* and then steps away from 0 in the direction in which the offset shrinks, doubling the step, until the
* sign changes; bisection then keeps the two codes on either side of the change, and the one with the
* smaller offset is taken (a tie keeps the lower code). Where the offset keeps its sign up to the end,
* the other end is measured too and the better end is taken. No direction is assumed. A trimmed
* channel's code is small, so this takes one or two operating points where a bisection over the whole
* range took eight.
* phase: -1 d = 0 still to measure, 0 first step, 1 stepping out, 2 bisection, 3 the other end
setplot const
alter vin dc = {{offset_trimmed_mv.level}}
let trim_level = {{offset_trimmed_mv.level}}
let zero_level = {{offset_mid_code0_mv.level}}
let near = 0
let offset_near = 0
let far = 0
let offset_far = 0
let trim = 0
let offset = 0
let code1 = 0
let code2 = 0
let direction = 1
let reach = 1
let phase = 0
let searching = 1
let keeps_sign = 0
let other_end = 0
let offset_other = 0
if trim_level = zero_level
  let offset_near = offset_zero
  let trim = 1
else
  * d = 0 is measured here when the trim's level is not the code-0 point's
  let phase = -1
end
while searching
  let code1 = 0.5
  let code2 = 0.5
  if trim > 0
    let code1 = trim + 0.5
  else
    let code2 = -trim + 0.5
  end
  alter vcode1 dc = $&code1
  alter vcode2 dc = $&code2
  op
  let offset = 1e3 * (v(out) - v(inp))
  destroy all
  echo "mc: RGD1 - RGD2 = $&trim, offset $&offset mV"
  if phase = -1
    let offset_near = offset
    let phase = 0
    let trim = 1
  else
    if phase = 3
      let offset_other = offset
      let searching = 0
    else
      if offset * offset_near <= 0
        let far = trim
        let offset_far = offset
        let phase = 2
      else
        if phase = 0
          if abs(offset) < abs(offset_near)
            let near = trim
            let offset_near = offset
          else
            let direction = -1
          end
          let phase = 1
        else
          let near = trim
          let offset_near = offset
        end
      end
      if phase = 1
        if abs(near) = 31
          echo "mc: the offset keeps its sign over the whole trim range"
          let keeps_sign = 1
          let other_end = -near
          let phase = 3
          let trim = other_end
        else
          if near = 0
            let trim = direction
          else
            let reach = 2 * abs(near)
            if reach > 31
              let reach = 31
            end
            let trim = direction * reach
          end
        end
      end
      if phase = 2
        if abs(far - near) <= 1
          let searching = 0
        else
          let trim = floor((near + far) / 2)
        end
      end
    end
  end
  if offset_near = 0
    let searching = 0
  end
end
if keeps_sign
  let trim = near
  let offset_trimmed_mv = offset_near
  if abs(offset_other) < abs(offset_near)
    let trim = other_end
    let offset_trimmed_mv = offset_other
  end
  if abs(offset_other) = abs(offset_near)
    if other_end < near
      let trim = other_end
      let offset_trimmed_mv = offset_other
    end
  end
else
  let trim = near
  let offset_trimmed_mv = offset_near
  if offset_near <> 0
    if abs(offset_far) < abs(offset_near)
      let trim = far
      let offset_trimmed_mv = offset_far
    end
    if abs(offset_far) = abs(offset_near)
      if far < near
        let trim = far
        let offset_trimmed_mv = offset_far
      end
    end
  end
end
echo "mc: offset trim RGD1 - RGD2 = $&trim"
print offset_trimmed_mv
.endc
.end
