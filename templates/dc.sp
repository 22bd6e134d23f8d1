* buf32 dc: unity-gain error and supply current over the input range, at every code
VDD vdd 0 {vdd}
IBIAS vdd ibias 1u
VIN inp 0 {{error_mv.start}}

* code bits, 0 V or VDD, the same code on RGD1 and RGD2
EB0 rgd_0 0 vdd 0 0
EB1 rgd_1 0 vdd 0 0
EB2 rgd_2 0 vdd 0 0
EB3 rgd_3 0 vdd 0 0
EB4 rgd_4 0 vdd 0 0

XDUT vdd 0 inp out out ibias rgd_0 rgd_1 rgd_2 rgd_3 rgd_4 rgd_0 rgd_1 rgd_2 rgd_3 rgd_4 buf32

.control
foreach code {{codes}}
  alter eb0 gain = $code % 2
  alter eb1 gain = floor($code / 2) % 2
  alter eb2 gain = floor($code / 4) % 2
  alter eb3 gain = floor($code / 8) % 2
  alter eb4 gain = floor($code / 16) % 2
  dc vin {{error_mv.sweep}}
  let error_mv = 1e3 * vecmax(abs(v(out) - v(inp)))
  let iq_ua = 1e6 * vecmax(-i(vdd))
  print error_mv
  print iq_ua
  destroy all
end
.endc
.end
