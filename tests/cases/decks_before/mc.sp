* buf32 mc: offset in unity gain at three input levels and two codes, the latch step at code 31, and the offset trim
* the deck before the runs were made cheaper (commit 40aaa92), kept for tests/test_deck_change.py
VDD vdd 0 {vdd}
IBIAS vdd ibias 1u
VIN inp step 0
* latch step, written by the control block, 0 V at dc
VSTEP step 0 dc 0 pwl(0 0 1 0)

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

* longest routing line and panel load, on for the whole deck
* Neither the load nor VSTEP carries dc current, but their nodes change the solver's path, so a mismatch
* sample with more than one dc point (a latched one) can land on another point than without them.
RROUTE out line {{charge.rate_pct.line}}
RLOAD line cap {{charge.rate_pct.ohms}}
CLOAD cap 0 {{charge.rate_pct.farads}}

.control
* The code voltages sit half a step above each whole code, so that floor() never meets an edge.

* code 0
alter vcode1 dc = {{offset_low_code0_mv.code}} + 0.5
alter vcode2 dc = {{offset_low_code0_mv.code}} + 0.5
alter vin dc = {{offset_low_code0_mv.level}}
op
let offset_low_code0_mv = 1e3 * (v(out) - v(inp))
print offset_low_code0_mv
alter vcode1 dc = {{offset_mid_code0_mv.code}} + 0.5
alter vcode2 dc = {{offset_mid_code0_mv.code}} + 0.5
alter vin dc = {{offset_mid_code0_mv.level}}
op
let offset_mid_code0_mv = 1e3 * (v(out) - v(inp))
print offset_mid_code0_mv
alter vcode1 dc = {{offset_high_code0_mv.code}} + 0.5
alter vcode2 dc = {{offset_high_code0_mv.code}} + 0.5
alter vin dc = {{offset_high_code0_mv.level}}
op
let offset_high_code0_mv = 1e3 * (v(out) - v(inp))
print offset_high_code0_mv

* code 31
alter vcode1 dc = {{offset_low_code31_mv.code}} + 0.5
alter vcode2 dc = {{offset_low_code31_mv.code}} + 0.5
alter vin dc = {{offset_low_code31_mv.level}}
op
let offset_low_code31_mv = 1e3 * (v(out) - v(inp))
print offset_low_code31_mv
alter vcode1 dc = {{offset_mid_code31_mv.code}} + 0.5
alter vcode2 dc = {{offset_mid_code31_mv.code}} + 0.5
alter vin dc = {{offset_mid_code31_mv.level}}
op
let offset_mid_code31_mv = 1e3 * (v(out) - v(inp))
print offset_mid_code31_mv
alter vcode1 dc = {{offset_high_code31_mv.code}} + 0.5
alter vcode2 dc = {{offset_high_code31_mv.code}} + 0.5
alter vin dc = {{offset_high_code31_mv.level}}
op
let offset_high_code31_mv = 1e3 * (v(out) - v(inp))
print offset_high_code31_mv

* Latch at code 31
* The charge rows' step goes up and back down, and the gap to the input is read four row times after
* each edge, when a healthy sample has settled to its offset. Only that value counts, so the time step
* is coarse. The times are made in the constant plot, so that the measures after the transient find them.
setplot const
let low_v = {{charge.rate_pct.low}}
let step_v = {{charge.rate_pct.high}} - low_v
let row_time = {{charge.rate_pct.time}}
let settle = 4 * row_time
let rise_at = 100n
let rise_top = rise_at + 1n
let rise_read = rise_at + settle
let fall_at = rise_read + 100n
let fall_bottom = fall_at + 1n
let fall_read = fall_at + settle
alter vcode1 dc = {{error_rise_mv.code}} + 0.5
alter vcode2 dc = {{error_rise_mv.code}} + 0.5
alter vin dc = $&low_v
alter @vstep[pwl] = [ 0 0 $&rise_at 0 $&rise_top $&step_v $&fall_at $&step_v $&fall_bottom 0 ]
* the initial solution would print every node of the buffer
option noinit
tran 100n $&fall_read 0 50n
let gap = v(out) - v(inp)
meas tran gap_rise find gap at=$&rise_read
meas tran gap_fall find gap at=$&fall_read
let error_rise_mv = 1e3 * abs(gap_rise)
print error_rise_mv
let error_fall_mv = 1e3 * abs(gap_fall)
print error_fall_mv

* Offset trim. The difference d = RGD1 - RGD2 runs from -31 to 31 (RGD1 = d or RGD2 = -d, the other
* at 0). The offset falls or rises with d, in a direction the deck does not assume: both ends are
* measured, and bisection keeps the two codes on either side of the sign change.
destroy all
alter vin dc = {{offset_trimmed_mv.level}}
let trim_low = -31
let trim_high = 31
let trim = 0
let code1 = 0
let code2 = 0
let offset = 0
let offset_low = 0
let offset_high = 0
let searching = 1
let ends = 2
while searching
  if ends = 2
    let trim = trim_low
  else
    if ends = 1
      let trim = trim_high
    else
      let trim = floor((trim_low + trim_high) / 2)
    end
  end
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
  if ends = 2
    let offset_low = offset
    let ends = 1
  else
    if ends = 1
      let offset_high = offset
      let ends = 0
      if offset_low * offset_high > 0
        echo "mc: the offset keeps its sign over the whole trim range"
        let searching = 0
      end
    else
      if offset * offset_low > 0
        let trim_low = trim
        let offset_low = offset
      else
        let trim_high = trim
        let offset_high = offset
      end
    end
  end
  if trim_high - trim_low <= 1
    let searching = 0
  end
end
if abs(offset_low) <= abs(offset_high)
  let trim = trim_low
  let offset_trimmed_mv = offset_low
else
  let trim = trim_high
  let offset_trimmed_mv = offset_high
end
echo "mc: offset trim RGD1 - RGD2 = $&trim"
print offset_trimmed_mv
.endc
.end
