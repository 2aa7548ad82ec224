Written by tools/figures_table.py from spec/values.csv of the CI run (.ci/run) on a clean clone of commit 276c3d2, 2026-12-25; do not edit by hand.

| row | where | value | unit | simulated on |
|---|---|---|---|---|
| write_margin | sf temp=0 | 238.476 | mV | transistors, extracted core, schematic periphery |
| write_margin | sf temp=70 | 384.57 | mV | transistors, extracted core, schematic periphery |
| write_margin | fs temp=0 | 212.695 | mV | transistors, extracted core, schematic periphery |
| write_margin | fs temp=70 | 240.625 | mV | transistors, extracted core, schematic periphery |
| hold_colhalf | fs, 3sigma of 50 samples, mean - 3 sigma | 280.133 | mV | transistors, extracted core, schematic periphery |
| hold_colhalf | fs, 3sigma of 50 samples, mean + 3 sigma | 432.564 | mV | transistors, extracted core, schematic periphery |
| hold_colhalf | sf, 3sigma of 50 samples, mean - 3 sigma | 201.632 | mV | transistors, extracted core, schematic periphery |
| hold_colhalf | sf, 3sigma of 50 samples, mean + 3 sigma | 345.593 | mV | transistors, extracted core, schematic periphery |
| read_access | ss | 7.3307 | ns | transistors, extracted core, schematic periphery |
| critical_reads | tt segment=1 | 0 |  | transistors, extracted core, schematic periphery |
| critical_reads | tt segment=2 | 0 |  | transistors, extracted core, schematic periphery |
| critical_reads | ss segment=1 | 0 |  | transistors, extracted core, schematic periphery |
| critical_reads | ss segment=2 | 0 |  | transistors, extracted core, schematic periphery |
| critical_reads | ff segment=1 | 0 |  | transistors, extracted core, schematic periphery |
| critical_reads | ff segment=2 | 0 |  | transistors, extracted core, schematic periphery |
| critical_reads | sf segment=1 | 0 |  | transistors, extracted core, schematic periphery |
| critical_reads | sf segment=2 | 0 |  | transistors, extracted core, schematic periphery |
| critical_reads | fs segment=1 | 0 |  | transistors, extracted core, schematic periphery |
| critical_reads | fs segment=2 | 0 |  | transistors, extracted core, schematic periphery |
| critical_flips | tt segment=1 | 0 |  | transistors, extracted core, schematic periphery |
| critical_flips | tt segment=2 | 0 |  | transistors, extracted core, schematic periphery |
| critical_flips | ss segment=1 | 0 |  | transistors, extracted core, schematic periphery |
| critical_flips | ss segment=2 | 0 |  | transistors, extracted core, schematic periphery |
| critical_flips | ff segment=1 | 0 |  | transistors, extracted core, schematic periphery |
| critical_flips | ff segment=2 | 0 |  | transistors, extracted core, schematic periphery |
| critical_flips | sf segment=1 | 0 |  | transistors, extracted core, schematic periphery |
| critical_flips | sf segment=2 | 0 |  | transistors, extracted core, schematic periphery |
| critical_flips | fs segment=1 | 0 |  | transistors, extracted core, schematic periphery |
| critical_flips | fs segment=2 | 0 |  | transistors, extracted core, schematic periphery |
| standby_leak | ff | 0.942617 | nA | transistors, extracted core, schematic periphery |
| power | tt | 24.5103 | uW | transistors, extracted core, schematic periphery |
| model_tacc | tt | 1.01 | % | model against transistors, extracted core |
| model_tacc | ss | 1.81 | % | model against transistors, extracted core |
| model_tacc | ff | 1.34 | % | model against transistors, extracted core |
| model_tacc | sf | 1.76 | % | model against transistors, extracted core |
| model_tacc | fs | 1.29 | % | model against transistors, extracted core |
| checkerboard | tt segment=1 | 0 |  | transistors, extracted core, schematic periphery |
| checkerboard | tt segment=2 | 0 |  | transistors, extracted core, schematic periphery |
| checkerboard | tt segment=3 | 0 |  | transistors, extracted core, schematic periphery |
| checkerboard | tt segment=4 | 0 |  | transistors, extracted core, schematic periphery |
| logic_failures | tt | 0 |  | Icarus, RTL and mapped controller |
| flow_setup_slack | tt | 2.7395 | ns | OpenROAD, routed controller |
| flow_hold_slack | tt | 0.2003 | ns | OpenROAD, routed controller |
| flow_violations | tt | 0 |  | OpenROAD, routed controller |
| checkerboard_1v0 (stretch) | ss segment=1 temp=0 vdd=1.0 | 0 |  | transistors, extracted core, schematic periphery |
| checkerboard_1v0 (stretch) | ss segment=2 temp=0 vdd=1.0 | 0 |  | transistors, extracted core, schematic periphery |
| checkerboard_1v0 (stretch) | ss segment=3 temp=0 vdd=1.0 | 0 |  | transistors, extracted core, schematic periphery |
| checkerboard_1v0 (stretch) | ss segment=4 temp=0 vdd=1.0 | 0 |  | transistors, extracted core, schematic periphery |
| write_margin_0v9 (stretch) | tt temp=27 vdd=0.9 | 70.312 | mV | transistors, extracted core, schematic periphery |
| setup_hold_errors | tt | 0 |  | transistors, extracted core, schematic periphery, routed controller |
| setup_hold_errors | ss | 0 |  | transistors, extracted core, schematic periphery, routed controller |
| setup_hold_errors | ff | 0 |  | transistors, extracted core, schematic periphery, routed controller |
| setup_hold_errors | sf | 0 |  | transistors, extracted core, schematic periphery, routed controller |
| setup_hold_errors | fs | 0 |  | transistors, extracted core, schematic periphery, routed controller |
| standby_errors | ff | 0 |  | transistors, extracted core, schematic periphery |
| read_access_errors | ss | 0 |  | transistors, extracted core, schematic periphery |
| power_errors | tt | 0 |  | transistors, extracted core, schematic periphery |
| setup_hold_errors_1v0 | ss temp=0 vdd=1.0 | 0 |  | transistors, extracted core, schematic periphery, routed controller |
| model_read_access | ss | 7.244 | ns | model (stage delays from block runs at the corner) |
| rail_sag | sf temp=0 | 105.732 | mV | transistors, extracted core, schematic periphery |
| rail_sag | sf temp=70 | 114.635 | mV | transistors, extracted core, schematic periphery |
| rail_sag | fs temp=0 | 104.556 | mV | transistors, extracted core, schematic periphery |
| rail_sag | fs temp=70 | 117.852 | mV | transistors, extracted core, schematic periphery |
