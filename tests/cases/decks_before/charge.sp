* buf32 charge: 4 V steps into each routing line, and the trim code of every line but the longest
* the deck before the runs were made cheaper (commit 40aaa92), kept for tests/test_deck_change.py
.param code = 0
.param rrouting = 1
.param vfrom = {{rate_pct.low}}
.param vto = {{rate_pct.high}}

VDD vdd 0 {vdd}
IBIAS vdd ibias 1u
VIN inp 0 pwl(0 {vfrom} 100n {vfrom} 101n {vto})

* code bits, 0 V or VDD, the same code on RGD1 and RGD2
EB0 rgd_0 0 vdd 0 {code - 2 * floor(code / 2)}
EB1 rgd_1 0 vdd 0 {floor(code / 2) - 2 * floor(code / 4)}
EB2 rgd_2 0 vdd 0 {floor(code / 4) - 2 * floor(code / 8)}
EB3 rgd_3 0 vdd 0 {floor(code / 8) - 2 * floor(code / 16)}
EB4 rgd_4 0 vdd 0 {floor(code / 16)}

XDUT vdd 0 inp out out ibias rgd_0 rgd_1 rgd_2 rgd_3 rgd_4 rgd_0 rgd_1 rgd_2 rgd_3 rgd_4 buf32

* routing line and panel load
RROUTE out line {rrouting}
RLOAD line cap {{spread_ratio.ohms}}
CLOAD cap 0 {{spread_ratio.farads}}

.control
* Every vector of the search is made here, in the constant plot, so that destroy all after each
* transient leaves them alone.
compose lines values {{spread_ratio.routing}}
let count = length(lines)
let low_v = {{rate_pct.low}}
let high_v = {{rate_pct.high}}
let row_time = {{spread_ratio.time}}
let edge_at = 100n
let sample_at = edge_at + row_time
let rise_code0 = vector(count) * 0
let fall_code0 = vector(count) * 0
let rise_trim = vector(count) * 0
let fall_trim = vector(count) * 0
let found = vector(count) * 0
let ref_rise = 0
let ref_fall = 0
let rate_monotonic = 1
* a rate may rise by this much with the code before it counts as rising (points)
let noise_pts = 0.02
let line = 0
let line_ohms = 0
let code = 0
let below = 0
let above = 0
let searching = 0
let rise = 0
let fall = 0
let delta = 0
let worse = 0
let worse_below = 0
let worse_above = 0
let rise_below = 0
let fall_below = 0
let rise_above = 0
let fall_above = 0
let tried_codes = vector(8) * 0
let tried_rise = vector(8) * 0
let tried_fall = vector(8) * 0
let tried = 0
let first = 0
let second = 0
let cap_end = 0

* The longest line comes first. It runs at code 0 only and sets the reference of each edge.
* Every other line searches for the code whose worse edge lies closest to its reference. Both rates
* fall as the code rises, so rise + fall - ref_rise - ref_fall falls too, and the code sought is one
* of the two codes on either side of its sign change; bisection finds them in five steps after code 0.
while line < count
  let line_ohms = lines[line]
  alterparam rrouting = $&line_ohms
  let below = -1
  let above = 32
  let code = 0
  let tried = 0
  let searching = 1
  while searching
    alterparam code = $&code

    * rising edge
    alterparam vfrom = $&low_v
    alterparam vto = $&high_v
    reset
    tran 20n $&sample_at
    let cap_end = v(cap)[length(v(cap)) - 1]
    let rise = 100 * (cap_end - low_v) / (high_v - low_v)
    destroy all

    * falling edge
    alterparam vfrom = $&high_v
    alterparam vto = $&low_v
    reset
    tran 20n $&sample_at
    let cap_end = v(cap)[length(v(cap)) - 1]
    let fall = 100 * (high_v - cap_end) / (high_v - low_v)
    destroy all

    echo "charge: R_Routing $&line_ohms Ohm, code $&code, rising $&rise %, falling $&fall %"
    let tried_codes[tried] = code
    let tried_rise[tried] = rise
    let tried_fall[tried] = fall
    let tried = tried + 1

    if code = 0
      let rise_code0[line] = rise
      let fall_code0[line] = fall
    end
    if line = 0
      let ref_rise = rise
      let ref_fall = fall
      let rise_trim[line] = rise
      let fall_trim[line] = fall
      let searching = 0
    else
      let delta = rise + fall - ref_rise - ref_fall
      let worse = abs(rise - ref_rise)
      if abs(fall - ref_fall) > worse
        let worse = abs(fall - ref_fall)
      end
      if delta >= 0
        let below = code
        let worse_below = worse
        let rise_below = rise
        let fall_below = fall
      else
        let above = code
        let worse_above = worse
        let rise_above = rise
        let fall_above = fall
      end
      if above - below > 1
        let code = floor((below + above) / 2)
      else
        let searching = 0
      end
    end
  end

  * the choice between the two codes next to the sign change; a tie keeps the lower code
  if line > 0
    if below < 0
      let found[line] = above
      let rise_trim[line] = rise_above
      let fall_trim[line] = fall_above
    else
      if above > 31
        let found[line] = below
        let rise_trim[line] = rise_below
        let fall_trim[line] = fall_below
      else
        if worse_above < worse_below
          let found[line] = above
          let rise_trim[line] = rise_above
          let fall_trim[line] = fall_above
        else
          let found[line] = below
          let rise_trim[line] = rise_below
          let fall_trim[line] = fall_below
        end
      end
    end
  end

  * every pair of codes tried on this line: the higher code must not charge faster on either edge
  let first = 0
  while first < tried
    let second = 0
    while second < tried
      if tried_codes[first] < tried_codes[second]
        if tried_rise[second] > tried_rise[first] + noise_pts
          let rate_monotonic = 0
          echo "charge: R_Routing $&line_ohms Ohm, the rising edge charges faster at a higher code"
        end
        if tried_fall[second] > tried_fall[first] + noise_pts
          let rate_monotonic = 0
          echo "charge: R_Routing $&line_ohms Ohm, the falling edge charges faster at a higher code"
        end
      end
      let second = second + 1
    end
    let first = first + 1
  end

  let code = found[line]
  echo "trim: R_Routing $&line_ohms Ohm, code $&code"
  let line = line + 1
end

* the codes never rise as the line gets longer
let code_monotonic = 1
let line = 1
while line < count
  if found[line] < found[line - 1]
    let code_monotonic = 0
  end
  let line = line + 1
end

let rate_pct = ref_rise
print rate_pct
let rate_pct = ref_fall
print rate_pct

let spread_trimmed_pts = vecmax(rise_trim) - vecmin(rise_trim)
let spread_ratio = spread_trimmed_pts / (vecmax(rise_code0) - vecmin(rise_code0))
print spread_ratio
print spread_trimmed_pts
let spread_trimmed_pts = vecmax(fall_trim) - vecmin(fall_trim)
let spread_ratio = spread_trimmed_pts / (vecmax(fall_code0) - vecmin(fall_code0))
print spread_ratio
print spread_trimmed_pts
print code_monotonic
print rate_monotonic
.endc
.end
