* buf32 loop: phase margin of the unity-gain loop, probed at INN, at every input level, code and load
VDD vdd 0 {vdd}
IBIAS vdd ibias 1u
VIN inp 0 0

* code bits, 0 V or VDD, the same code on RGD1 and RGD2
EB0 rgd_0 0 vdd 0 0
EB1 rgd_1 0 vdd 0 0
EB2 rgd_2 0 vdd 0 0
EB3 rgd_3 0 vdd 0 0
EB4 rgd_4 0 vdd 0 0

XDUT vdd 0 inp inn out ibias rgd_0 rgd_1 rgd_2 rgd_3 rgd_4 rgd_0 rgd_1 rgd_2 rgd_3 rgd_4 buf32

* loop gain T = -v(out) / v(inn)
VPROBE inn out dc 0 ac 1

* load, set for each figure below
RLOAD out load 1
CLOAD load 0 1p

.control

* 20 pF
alter rload {{pm_20p_deg.ohms}}
alter cload {{pm_20p_deg.farads}}
foreach vin {{pm_20p_deg.levels}}
  alter vin dc = $vin
  foreach code {{codes}}
    alter eb0 gain = $code % 2
    alter eb1 gain = floor($code / 2) % 2
    alter eb2 gain = floor($code / 4) % 2
    alter eb3 gain = floor($code / 8) % 2
    alter eb4 gain = floor($code / 16) % 2
    ac dec 20 1 1g
    let loop_gain = -v(out) / v(inn)
    let loop_db = db(loop_gain)
    let loop_deg = 180 / pi * cph(loop_gain)
    * A loop gain that is not positive at the lowest frequency feeds back positively and has no margin.
    * It is pushed below 0 dB so that the measure finds nothing and the run fails.
    if real(loop_gain[0]) le 0
      echo "pm_20p_deg: no margin at vin $vin code $code, the loop gain at the lowest frequency is not positive"
      let loop_db = loop_db - 1000
    end
    meas ac unity_20p_hz when loop_db=0 fall=1
    meas ac unity_20p_deg find loop_deg at=unity_20p_hz
    let pm_20p_deg = 180 + unity_20p_deg
    print pm_20p_deg
    destroy all
  end
end

* 3 kOhm and 220 pF
alter rload {{pm_220p_deg.ohms}}
alter cload {{pm_220p_deg.farads}}
foreach vin {{pm_220p_deg.levels}}
  alter vin dc = $vin
  foreach code {{codes}}
    alter eb0 gain = $code % 2
    alter eb1 gain = floor($code / 2) % 2
    alter eb2 gain = floor($code / 4) % 2
    alter eb3 gain = floor($code / 8) % 2
    alter eb4 gain = floor($code / 16) % 2
    ac dec 20 1 1g
    let loop_gain = -v(out) / v(inn)
    let loop_db = db(loop_gain)
    let loop_deg = 180 / pi * cph(loop_gain)
    * A loop gain that is not positive at the lowest frequency feeds back positively and has no margin.
    * It is pushed below 0 dB so that the measure finds nothing and the run fails.
    if real(loop_gain[0]) le 0
      echo "pm_220p_deg: no margin at vin $vin code $code, the loop gain at the lowest frequency is not positive"
      let loop_db = loop_db - 1000
    end
    meas ac unity_220p_hz when loop_db=0 fall=1
    meas ac unity_220p_deg find loop_deg at=unity_220p_hz
    let pm_220p_deg = 180 + unity_220p_deg
    print pm_220p_deg
    destroy all
  end
end

.endc
.end
