* buf32 latch: the charge rows' 4 V step at code 31, and the gap to the input four row times after each edge
VDD vdd 0 {vdd}
IBIAS vdd ibias 1u
VIN inp step 0
* the step, written by the control block, 0 V at dc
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

* longest routing line and panel load
RROUTE out line {{charge.rate_pct.line}}
RLOAD line cap {{charge.rate_pct.ohms}}
CLOAD cap 0 {{charge.rate_pct.farads}}

.control
* The code voltages sit half a step above each whole code, so that floor() never meets an edge.
* The step goes up and back down, and the gap to the input is read four row times after each edge, when
* a healthy sample has settled to its offset. Only that value counts, so the time step is coarse. The
* times are made in the constant plot, so that the measures after the transient find them.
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
.endc
.end
