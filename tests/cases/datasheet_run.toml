# Synthetic project root and sign-off run for tests/test_datasheet.py: each key is a file's path,
# each value its text. Formats as signoff 1.6c writes them (report.json, spec/table.md, spec/values.csv,
# spec/BENCH/POINT/), figures invented.

[files]
"README.md" = '''
# synth: a test IP

synth digitizes a test tone. It is a
second-order loop with a 3-bit quantizer.

## Block diagram

```
 in -> loop -> out
```

## Results
'''
"cells/bpdsm.sp" = '''
* top cell
.subckt bpdsm inp inn clk t7 t6 t5 t4 t3 t2 t1 t0 q6 q5 q4 q3 q2 q1 q0 vcm vdda vddd vss
.ends bpdsm
'''
"docs/layout_resonator.png" = '''
stands in for the layout picture
'''
"docs/spectrum_tt.png" = '''
stands in for the spectrum
'''
"rtl/ddc.sv" = '''
// logic
module ddc (
    input  logic               clk,
    input  logic               rst_n,
    input  logic        [6:0]  therm,
    output logic signed [15:0] i_out,
    output logic signed [15:0] q_out,
    output logic               out_valid
);
endmodule
'''
"runs/achbpdsm/report.json" = '''
{
 "version": "1.6c",
 "name": "achbpdsm",
 "top": null,
 "verdict": "OPEN",
 "release": false,
 "not_run": [],
 "figures": {},
 "checks": {
  "spec": {
   "status": "open",
   "seconds": 1.0,
   "items": [
    {
     "name": "sndr_peak",
     "status": "pass",
     "text": "synthetic"
    },
    {
     "name": "sndr_peak_mismatch",
     "status": "pass",
     "text": "synthetic"
    },
    {
     "name": "f0_trimmed",
     "status": "pass",
     "text": "synthetic"
    },
    {
     "name": "q_loaded",
     "status": "pass",
     "text": "synthetic"
    },
    {
     "name": "loop_delay",
     "status": "pass",
     "text": "synthetic"
    },
    {
     "name": "power",
     "status": "pass",
     "text": "synthetic"
    },
    {
     "name": "model_agreement",
     "status": "fail",
     "text": "synthetic",
     "pending": "synthetic reason"
    },
    {
     "name": "whole_circuit",
     "status": "fail",
     "text": "synthetic",
     "pending": "synthetic reason"
    },
    {
     "name": "ota_gain",
     "status": "pass",
     "text": "synthetic"
    },
    {
     "name": "q_ratio",
     "status": "pass",
     "text": "synthetic"
    },
    {
     "name": "comparator_offset_mismatch",
     "status": "pass",
     "text": "synthetic"
    },
    {
     "name": "dac_cell_mismatch",
     "status": "pass",
     "text": "synthetic"
    }
   ],
   "figures": {},
   "notes": []
  },
  "lock": {
   "status": "pass",
   "seconds": 0.0,
   "items": [
    {
     "name": "files",
     "status": "pass",
     "text": "ok"
    }
   ],
   "figures": {},
   "notes": []
  }
 },
 "inputs": {}
}
'''
"runs/achbpdsm/spec/comparator/tt_sample_1/cells.spice" = '''
* The cells of bench comparator
* bias
'''
"runs/achbpdsm/spec/comparator/tt_sample_2/cells.spice" = '''
* The cells of bench comparator
* bias
'''
"runs/achbpdsm/spec/comparator/tt_sample_3/cells.spice" = '''
* The cells of bench comparator
* bias
'''
"runs/achbpdsm/spec/dac_mm/tt_sample_1/cells.spice" = '''
* The cells of bench dac_mm
* bias
'''
"runs/achbpdsm/spec/dac_mm/tt_sample_2/cells.spice" = '''
* The cells of bench dac_mm
* bias
'''
"runs/achbpdsm/spec/dac_mm/tt_sample_3/cells.spice" = '''
* The cells of bench dac_mm
* bias
'''
"runs/achbpdsm/spec/f0_ideal/ff_cold/cells.spice" = '''
* The cells of bench f0_ideal
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/f0_ideal/ss_cold/cells.spice" = '''
* The cells of bench f0_ideal
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/f0_ideal/ss_hot/cells.spice" = '''
* The cells of bench f0_ideal
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/f0_ideal/tt/cells.spice" = '''
* The cells of bench f0_ideal
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/loopdelay/ff_cold/cells.spice" = '''
* The cells of bench loopdelay
* bias
'''
"runs/achbpdsm/spec/loopdelay/ss_cold/cells.spice" = '''
* The cells of bench loopdelay
* bias
'''
"runs/achbpdsm/spec/loopdelay/ss_hot/cells.spice" = '''
* The cells of bench loopdelay
* bias
'''
"runs/achbpdsm/spec/loopdelay/tt/cells.spice" = '''
* The cells of bench loopdelay
* bias
'''
"runs/achbpdsm/spec/model/ff_cold/cells.spice" = '''
* The cells of bench model
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/model/ff_cold/command.log" = '''
building the model
full_scale_v = 0.812
sndr_peak_db = 47.3
'''
"runs/achbpdsm/spec/model/ff_cold/sweep.txt" = '''
# amp_dbfs sndr_db tone_dbfs
-40 14.90 -40.10
-30 23.90 -30.10
-20 32.90 -20.10
-10 41.90 -10.10
-6 45.50 -6.10
-4 47.30 -4.10
-2 47.30 -2.10
0 47.30 -0.10
'''
"runs/achbpdsm/spec/model/ss_cold/cells.spice" = '''
* The cells of bench model
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/model/ss_cold/command.log" = '''
building the model
full_scale_v = 0.7802
sndr_peak_db = 45.2
'''
"runs/achbpdsm/spec/model/ss_cold/sweep.txt" = '''
# amp_dbfs sndr_db tone_dbfs
-40 12.80 -40.10
-30 21.80 -30.10
-20 30.80 -20.10
-10 39.80 -10.10
-6 43.40 -6.10
-4 45.20 -4.10
-2 45.20 -2.10
0 45.20 -0.10
'''
"runs/achbpdsm/spec/model/ss_hot/cells.spice" = '''
* The cells of bench model
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/model/ss_hot/command.log" = '''
building the model
full_scale_v = 0.7734
sndr_peak_db = 44.0
'''
"runs/achbpdsm/spec/model/ss_hot/sweep.txt" = '''
# amp_dbfs sndr_db tone_dbfs
-40 11.60 -40.10
-30 20.60 -30.10
-20 29.60 -20.10
-10 38.60 -10.10
-6 42.20 -6.10
-4 44.00 -4.10
-2 44.00 -2.10
0 44.00 -0.10
'''
"runs/achbpdsm/spec/model/tt/cells.spice" = '''
* The cells of bench model
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/model/tt/command.log" = '''
building the model
full_scale_v = 0.7891
sndr_peak_db = 46.1
'''
"runs/achbpdsm/spec/model/tt/sweep.txt" = '''
# amp_dbfs sndr_db tone_dbfs
-40 13.70 -40.10
-30 22.70 -30.10
-20 31.70 -20.10
-10 40.70 -10.10
-6 44.30 -6.10
-4 46.10 -4.10
-2 46.10 -2.10
0 46.10 -0.10
'''
"runs/achbpdsm/spec/ota_ac/ff_cold/cells.spice" = '''
* The cells of bench ota_ac
* bias
'''
"runs/achbpdsm/spec/ota_ac/ff_cold/run.log" = '''
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ota_power_mw = 2.15
a0_db               =  6.543934e+01
'''
"runs/achbpdsm/spec/ota_ac/ss_cold/cells.spice" = '''
* The cells of bench ota_ac
* bias
'''
"runs/achbpdsm/spec/ota_ac/ss_cold/run.log" = '''
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ota_power_mw = 1.1
a0_db               =  6.543934e+01
'''
"runs/achbpdsm/spec/ota_ac/ss_hot/cells.spice" = '''
* The cells of bench ota_ac
* bias
'''
"runs/achbpdsm/spec/ota_ac/ss_hot/run.log" = '''
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ota_power_mw = 1.64
a0_db               =  6.543934e+01
'''
"runs/achbpdsm/spec/ota_ac/tt/cells.spice" = '''
* The cells of bench ota_ac
* bias
'''
"runs/achbpdsm/spec/ota_ac/tt/run.log" = '''
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ota_power_mw = 1.856
a0_db               =  6.543934e+01
'''
"runs/achbpdsm/spec/table.md" = '''
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak SNDR, model | at least 42 | 46.1 | dB | tt | 44 | 47.3 | met |
| peak SNDR with mismatch | at least 42 | 45.9 | dB | tt sample 1 | 44.6 | 45.9 | met |
| \|f0 - fs/4\| after trim | at most 3 | 0.096 | % | tt | 0.096 | 2.541 | met |
| untrimmed f0 error | no limit | -3.91 | % | tt | -21.98 | 19.49 | measured (stretch) |
| Q after trim | at least 20, at most 60 | 36.47 |  | tt | 32.09 | 37.44 | met |
| clock edge to settled DAC current | at most 2.5 | 1.414 | ns | tt | 0.942 | 2.165 | met on the schematic |
| supply power | at most 6 | 2.221 | mW | tt | 2.221 | 2.221 | met |
| model against transistors | at most 4 |  | dB |  |  |  | not measured |
| SNDR of the transistor modulator | at least 38 | 42.39 | dB | tt | 36.94 | 43.43 | missed |
| OTA gain \| with its load | at least 60 | 68.48 | dB | ff_cold | 60.18 | 68.48 | met on the schematic |
| Q of the network at three codes | at least 25, at most 100 | 32 |  | tt | 27 | 32.4 | met |
| comparator offset sigma | at most 8 | 7.376 | mV | tt, mean of 3 samples | 7.376 | 7.376 | met on the schematic |
| DAC cell sigma, every sample | at most 0.35 | 0.25 | % | tt sample 1 | 0.25 | 0.31 | met on the schematic |
'''
"runs/achbpdsm/spec/trim/ff_cold/cells.spice" = '''
* The cells of bench trim
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/trim/ff_cold/command.log" = '''
note: resonator simulated from its extracted netlist
code = 212
f0_27c_mhz = 16.01
step_max_pct = 0.647
range_margin_pct = 6.87
f0_mhz = 16.254
f0_error_pct = 1.586
q = 36.32
q_bw = 36.42
f0_untrimmed_pct = 19.49
'''
"runs/achbpdsm/spec/trim/ff_cold/table27.txt" = '''
# code f0_hz
0 25513536.0
32 23415506.6
64 21636309.4
96 20108398.5
128 18782049.5
160 17619845.3
192 16593090.5
212 16010000.0
224 15679410.0
255 14885376.9
'''
"runs/achbpdsm/spec/trim/ss_cold/cells.spice" = '''
* The cells of bench trim
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/trim/ss_cold/command.log" = '''
note: resonator simulated from its extracted netlist
code = 34
f0_27c_mhz = 16.02
step_max_pct = 0.446
range_margin_pct = 10.02
f0_mhz = 16.162
f0_error_pct = 1.014
q = 37.44
q_bw = 37.54
f0_untrimmed_pct = -19.38
'''
"runs/achbpdsm/spec/trim/ss_cold/table27.txt" = '''
# code f0_hz
0 17545104.0
32 16102334.8
34 16020000.0
64 14878819.5
96 13828108.4
128 12916007.1
160 12116784.5
192 11410707.6
224 10782389.4
255 10236350.1
'''
"runs/achbpdsm/spec/trim/ss_hot/cells.spice" = '''
* The cells of bench trim
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/trim/ss_hot/command.log" = '''
note: resonator simulated from its extracted netlist
code = 34
f0_27c_mhz = 16.02
step_max_pct = 0.446
range_margin_pct = 10.02
f0_mhz = 15.593
f0_error_pct = 2.541
q = 32.09
q_bw = 32.190000000000005
f0_untrimmed_pct = -21.98
'''
"runs/achbpdsm/spec/trim/ss_hot/table27.txt" = '''
# code f0_hz
0 17545104.0
32 16102334.8
34 16020000.0
64 14878819.5
96 13828108.4
128 12916007.1
160 12116784.5
192 11410707.6
224 10782389.4
255 10236350.1
'''
"runs/achbpdsm/spec/trim/tt/cells.spice" = '''
* The cells of bench trim
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/trim/tt/command.log" = '''
note: resonator simulated from its extracted netlist
code = 110
f0_27c_mhz = 16.01
step_max_pct = 0.547
range_margin_pct = 24.11
f0_mhz = 15.985
f0_error_pct = 0.096
q = 36.47
q_bw = 36.57
f0_untrimmed_pct = -3.91
'''
"runs/achbpdsm/spec/trim/tt/table27.txt" = '''
# code f0_hz
0 20941080.0
32 19219052.9
64 17758717.8
96 16504634.3
110 16010000.0
128 15415989.4
160 14462071.8
192 13619328.8
224 12869395.3
255 12217666.3
'''
"runs/achbpdsm/spec/typical/ff_cold/cells.spice" = '''
* The cells of bench typical
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/typical/ff_cold/command.log" = '''
code = 110
power_mw = 2.596
power_vdda_mw = 2.2
power_vddd_mw = 0.396
sndr_transistor_db = 40
ramp_ns = 200
start_us = 5.00
'''
"runs/achbpdsm/spec/typical/ss_cold/cells.spice" = '''
* The cells of bench typical
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/typical/ss_cold/command.log" = '''
code = 110
power_mw = 1.376
power_vdda_mw = 1.15
power_vddd_mw = 0.226
sndr_transistor_db = 40
ramp_ns = 200
start_us = 5.00
'''
"runs/achbpdsm/spec/typical/ss_hot/cells.spice" = '''
* The cells of bench typical
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/typical/ss_hot/command.log" = '''
code = 110
power_mw = 1.937
power_vdda_mw = 1.65
power_vddd_mw = 0.287
sndr_transistor_db = 40
ramp_ns = 200
start_us = 5.00
'''
"runs/achbpdsm/spec/typical/tt/cells.spice" = '''
* The cells of bench typical
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/achbpdsm/spec/typical/tt/command.log" = '''
code = 110
power_mw = 2.221
power_vdda_mw = 1.902
power_vddd_mw = 0.319
sndr_transistor_db = 40
ramp_ns = 200
start_us = 5.00
'''
"runs/achbpdsm/spec/values.csv" = '''
row,where,value,unit,netlist
sndr_peak,tt,46.1,dB,configured
sndr_peak,ss_hot,44.0,dB,configured
sndr_peak,ss_cold,45.2,dB,configured
sndr_peak,ff_cold,47.3,dB,configured
sndr_peak_mismatch,tt sample 1,45.9,dB,configured
sndr_peak_mismatch,tt sample 2,45.1,dB,configured
sndr_peak_mismatch,tt sample 3,44.6,dB,configured
f0_trimmed,tt,0.096,%,schematic
f0_trimmed,ss_hot,2.541,%,schematic
f0_trimmed,ss_cold,1.014,%,schematic
f0_trimmed,ff_cold,1.586,%,schematic
f0_untrimmed,tt,-3.91,%,schematic
f0_untrimmed,ss_hot,-21.98,%,schematic
f0_untrimmed,ss_cold,-19.38,%,schematic
f0_untrimmed,ff_cold,19.49,%,schematic
q_loaded,tt,36.47,,schematic
q_loaded,ss_hot,32.09,,schematic
q_loaded,ss_cold,37.44,,schematic
q_loaded,ff_cold,36.32,,schematic
loop_delay,tt,1.414,ns,schematic
loop_delay,ss_hot,2.165,ns,schematic
loop_delay,ss_cold,2.029,ns,schematic
loop_delay,ff_cold,0.942,ns,schematic
power,tt,2.221,mW,schematic
whole_circuit,tt,42.39,dB,schematic
whole_circuit,ss_hot,41.55,dB,schematic
whole_circuit,ss_cold,43.43,dB,schematic
whole_circuit,ff_cold,36.94,dB,schematic
ota_gain,ff_cold,68.48,dB,schematic
ota_gain,ss_cold,66.04,dB,schematic
ota_gain,ss_hot,60.18,dB,schematic
ota_gain,tt,65.44,dB,schematic
q_ratio,tt,32.0,,schematic
q_ratio,tt,29.5,,schematic
q_ratio,tt,29.8,,schematic
q_ratio,ss_hot,32.4,,schematic
q_ratio,ss_hot,28.7,,schematic
q_ratio,ss_hot,28.9,,schematic
q_ratio,ss_cold,31.5,,schematic
q_ratio,ss_cold,27.0,,schematic
q_ratio,ss_cold,27.1,,schematic
q_ratio,ff_cold,31.8,,schematic
q_ratio,ff_cold,30.0,,schematic
q_ratio,ff_cold,30.5,,schematic
comparator_offset_mismatch,"tt, mean of 3 samples",7.376,mV,schematic
dac_cell_mismatch,tt sample 1,0.25,%,schematic
dac_cell_mismatch,tt sample 2,0.31,%,schematic
dac_cell_mismatch,tt sample 3,0.27,%,schematic
'''
"runs/crossed/report.json" = '''
{
 "version": "1.6c",
 "name": "crossed",
 "top": null,
 "verdict": "OPEN",
 "release": false,
 "not_run": [],
 "figures": {},
 "checks": {
  "spec": {
   "status": "open",
   "seconds": 1.0,
   "items": [
    {
     "name": "bank_im3",
     "status": "fail",
     "text": "synthetic",
     "pending": "synthetic reason"
    },
    {
     "name": "loop_delay_sf_hot",
     "status": "pass",
     "text": "synthetic"
    }
   ],
   "figures": {},
   "notes": []
  },
  "lock": {
   "status": "pass",
   "seconds": 0.0,
   "items": [
    {
     "name": "files",
     "status": "pass",
     "text": "ok"
    }
   ],
   "figures": {},
   "notes": []
  }
 },
 "inputs": {}
}
'''
"runs/crossed/spec/bank_large/sf_cold/cells.spice" = '''
* The cells of bench bank_large
* resonator, extracted by the project
* resonator
.subckt resonator a b
.ends
* bias
'''
"runs/crossed/spec/loopdelay/sf_hot_sample_1/cells.spice" = '''
* The cells of bench loopdelay
* bias
'''
"runs/crossed/spec/loopdelay/sf_hot_sample_2/cells.spice" = '''
* The cells of bench loopdelay
* bias
'''
"runs/crossed/spec/table.md" = '''
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IM3 of the tap | at most -50 | -49.41 | dBc | sf_cold | -49.41 | -49.41 | missed |
| loop delay at sf_hot | at most 2.5 | 2.144 | ns | sf_hot sample 1 | 2.109 | 2.144 | met on the schematic |
'''
"runs/crossed/spec/values.csv" = '''
row,where,value,unit,netlist
bank_im3,sf_cold,-49.41,dBc,schematic
loop_delay_sf_hot,sf_hot sample 1,2.144,ns,schematic
loop_delay_sf_hot,sf_hot sample 2,2.109,ns,schematic
'''
"runs/resonator/report.json" = '''
{
 "version": "1.6c",
 "name": "resonator",
 "top": null,
 "verdict": "PASS",
 "release": false,
 "not_run": [],
 "figures": {},
 "checks": {
  "spec": {
   "status": "pass",
   "seconds": 1.0,
   "items": [
    {
     "name": "resonator_q",
     "status": "pass",
     "text": "synthetic"
    }
   ],
   "figures": {},
   "notes": []
  },
  "lock": {
   "status": "pass",
   "seconds": 0.0,
   "items": [
    {
     "name": "files",
     "status": "pass",
     "text": "ok"
    }
   ],
   "figures": {},
   "notes": []
  },
  "drc": {
   "status": "pass",
   "seconds": 1.0,
   "items": [
    {
     "name": "resonator",
     "status": "pass",
     "text": "0 errors"
    }
   ],
   "figures": {},
   "notes": []
  },
  "lvs": {
   "status": "pass",
   "seconds": 1.0,
   "items": [
    {
     "name": "resonator",
     "status": "pass",
     "text": "match"
    }
   ],
   "figures": {},
   "notes": []
  }
 },
 "inputs": {}
}
'''
"runs/resonator/spec/resonator_drawn/ff_cold/cells.spice" = '''
* The cells of bench resonator_drawn
* resonator, extracted by Magic
.subckt resonator a b
.ends
'''
"runs/resonator/spec/resonator_drawn/ss_cold/cells.spice" = '''
* The cells of bench resonator_drawn
* resonator, extracted by Magic
.subckt resonator a b
.ends
'''
"runs/resonator/spec/resonator_drawn/ss_hot/cells.spice" = '''
* The cells of bench resonator_drawn
* resonator, extracted by Magic
.subckt resonator a b
.ends
'''
"runs/resonator/spec/resonator_drawn/tt/cells.spice" = '''
* The cells of bench resonator_drawn
* resonator, extracted by Magic
.subckt resonator a b
.ends
'''
"runs/resonator/spec/table.md" = '''
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| signed Q of the drawn resonator | at least 5, at most 60 | 32.25 |  | tt | 27.4 | 34.1 | met |
| Q target | at least 15 | 32.25 |  | tt | 27.4 | 34.1 | met (stretch) |
'''
"runs/resonator/spec/values.csv" = '''
row,where,value,unit,netlist
resonator_q,tt,32.25,,layout
resonator_q,ss_hot,28.27,,layout
resonator_q,ss_cold,27.4,,layout
resonator_q,ff_cold,34.1,,layout
resonator_q_target,tt,32.25,,layout
resonator_q_target,ss_hot,28.27,,layout
resonator_q_target,ss_cold,27.4,,layout
resonator_q_target,ff_cold,34.1,,layout
'''
"signoff/achbpdsm.limits.toml" = '''
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "sndr_peak"
figure = "model.sndr_peak_db"
about = "peak SNDR, model"
min = 42
unit = "dB"

[[spec]]
name = "sndr_peak_mismatch"
figure = "model.sndr_peak_db"
about = "peak SNDR with mismatch"
min = 42
unit = "dB"
samples = 3

[[spec]]
name = "f0_trimmed"
figure = "trim.f0_error_pct"
about = "|f0 - fs/4| after trim"
max = 3
unit = "%"

[[spec]]
name = "f0_untrimmed"
figure = "trim.f0_untrimmed_pct"
about = "untrimmed f0 error"
unit = "%"
stretch = true

[[spec]]
name = "q_loaded"
figure = "trim.q"
about = "Q after trim"
min = 20
max = 60

[[spec]]
name = "loop_delay"
figure = "loopdelay.delay_ns"
about = "clock edge to settled DAC current"
max = 2.5
unit = "ns"

[[spec]]
name = "power"
figure = "typical.power_mw"
about = "supply power"
max = 6
unit = "mW"
corners = ["tt"]
reason = "power at typical only"

[[spec]]
name = "model_agreement"
figure = "typical.sndr_gap_db"
about = "model against transistors"
max = 4
unit = "dB"
corners = ["tt"]
reason = "one transistor run at typical"

'''
"signoff/achbpdsm.toml" = '''
include = ["signoff/achbpdsm.limits.toml"]

[[spec]]
name = "whole_circuit"
figure = "typical.sndr_transistor_db"
about = "SNDR of the transistor modulator"
min = 38
unit = "dB"

[[spec]]
name = "ota_gain"
figure = "ota_ac.a0_db"
about = "OTA gain | with its load"
min = 60
unit = "dB"

[[spec]]
name = "q_ratio"
figure = "f0_ideal.q_ratio"
about = "Q of the network at three codes"
min = 25
max = 100

[[spec]]
name = "comparator_offset_mismatch"
figure = "comparator.offset_sigma_u_mv"
about = "comparator offset sigma"
max = 8
unit = "mV"
samples = 3
statistic = "mean"

[[spec]]
name = "dac_cell_mismatch"
figure = "dac_mm.iu_sigma_u_pct"
about = "DAC cell sigma, every sample"
max = 0.35
unit = "%"
samples = 3

'''
"signoff/crossed.toml" = '''
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "sf_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "sf_hot"
process = "ss"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "bank_im3"
figure = "bank_large.im3_dbc"
about = "IM3 of the tap"
max = -50
unit = "dBc"
corners = ["sf_cold"]

[[spec]]
name = "loop_delay_sf_hot"
figure = "loopdelay.delay_ns"
about = "loop delay at sf_hot"
max = 2.5
unit = "ns"
corners = ["sf_hot"]
samples = 2

'''
"signoff/pending" = '''
# synthetic open items
achbpdsm:spec:whole_circuit   SNDR 36.94 dB at ff_cold against 38
achbpdsm:spec:model_agreement not built yet: the model against the transistors
crossed:spec:bank_im3         IM3 -49.41 dBc against -50 dBc
make-spectrum                 make spectrum: a long record on the model
'''
"signoff/resonator.toml" = '''
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "resonator_q"
figure = "resonator_drawn.q"
about = "signed Q of the drawn resonator"
min = 5
max = 60

[[spec]]
name = "resonator_q_target"
figure = "resonator_drawn.q"
about = "Q target"
min = 15
stretch = true

'''
