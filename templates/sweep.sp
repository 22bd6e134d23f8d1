* buf32 sweep: unity gain at one code, the input swept up and back down, each point from the last
VDD vdd 0 {vdd}
IBIAS vdd ibias 1u

* The input follows a triangle of VX: up from the sweep's start to its end and back down, so that one dc
* sweep of VX starts every point from the solution of the point before, the turn included.
VX x 0 0
BIN inp 0 v = {{hysteresis_mv.start}} + ({{hysteresis_mv.span}}) - abs(v(x) - ({{hysteresis_mv.span}}))

* code bits, 0 V or VDD, the same code on RGD1 and RGD2
EB0 rgd_0 0 vdd 0 0
EB1 rgd_1 0 vdd 0 0
EB2 rgd_2 0 vdd 0 0
EB3 rgd_3 0 vdd 0 0
EB4 rgd_4 0 vdd 0 0

XDUT vdd 0 inp out out ibias rgd_0 rgd_1 rgd_2 rgd_3 rgd_4 rgd_0 rgd_1 rgd_2 rgd_3 rgd_4 buf32

.control
let code = {{hysteresis_mv.code}}
alter eb0 gain = code % 2
alter eb1 gain = floor(code / 2) % 2
alter eb2 gain = floor(code / 4) % 2
alter eb3 gain = floor(code / 8) % 2
alter eb4 gain = floor(code / 16) % 2
compose sweep values {{hysteresis_mv.sweep}}
let top = 2 * (sweep[1] - sweep[0])
let step = sweep[2]
let steps = floor(top / step + 0.5)
* Point k of the way up and point last - k of the way down are at the same input. A sweep that did not
* run to its end, or points that do not pair, give no figure, so the row is not measured.
let last = -1
let paired = 0
dc vx 0 $&top $&step
let last = length(v(out)) - 1
if last = steps
  let paired = 1
else
  echo "sweep: $&last steps of the sweep ran, not $&steps"
end
let k = 0
let widest = 0
while paired and k <= last / 2
  if abs(v(inp)[k] - v(inp)[last - k]) > 1e-6
    echo "sweep: up point $&k and its point on the way down are not at the same input"
    let paired = 0
  end
  let gap = abs(v(out)[k] - v(out)[last - k])
  if gap > widest
    let widest = gap
  end
  let k = k + 1
end
if paired
  let hysteresis_mv = 1e3 * widest
  print hysteresis_mv
end
.endc
.end
