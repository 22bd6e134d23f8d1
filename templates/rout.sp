* buf32 rout: closed-loop output impedance in unity gain, at each input level and code
VDD vdd 0 {vdd}
IBIAS vdd ibias 1u
VIN inp 0 0

* code bits, 0 V or VDD, the same code on RGD1 and RGD2
EB0 rgd_0 0 vdd 0 0
EB1 rgd_1 0 vdd 0 0
EB2 rgd_2 0 vdd 0 0
EB3 rgd_3 0 vdd 0 0
EB4 rgd_4 0 vdd 0 0

XDUT vdd 0 inp out out ibias rgd_0 rgd_1 rgd_2 rgd_3 rgd_4 rgd_0 rgd_1 rgd_2 rgd_3 rgd_4 buf32

* 1 A of ac current into OUT, so that v(out) is the impedance
IPROBE 0 out dc 0 ac 1

.control
* rout_ohm is read at the frequency where the longest line's panel load settles, 1 / (2 pi (R + R_L) C_L);
* rout_dc_ohm at 1 Hz
compose lines values {{charge.spread_ratio.routing}}
let load_hz = 1 / (2 * pi * (lines[0] + {{charge.spread_ratio.ohms}}) * {{charge.spread_ratio.farads}})
echo "rout: load frequency $&load_hz Hz"
foreach vin {{mc.offset_low_code0_mv.level}} {{mc.offset_mid_code0_mv.level}} {{mc.offset_high_code0_mv.level}}
  alter vin dc = $vin
  foreach code {{codes}}
    alter eb0 gain = $code % 2
    alter eb1 gain = floor($code / 2) % 2
    alter eb2 gain = floor($code / 4) % 2
    alter eb3 gain = floor($code / 8) % 2
    alter eb4 gain = floor($code / 16) % 2
    * ngspice gives a single point for lin 2, so the sweep has three and the middle one is not read
    ac lin 3 1 $&load_hz
    let rout_dc_ohm = mag(v(out)[0])
    let rout_ohm = mag(v(out)[2])
    print rout_dc_ohm
    print rout_ohm
    destroy all
  end
end
.endc
.end
