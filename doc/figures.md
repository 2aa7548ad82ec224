Written by tools/figures_table.py from spec/values.csv of the CI run (.ci/run) on a clean clone of commit 4f95308, 2026-12-25; do not edit by hand.

| row | where | value | unit | simulated on |
|---|---|---|---|---|
| write_margin | sf temp=0 | 232.032 | mV | transistors, extracted array leaves, schematic row and output periphery |
| write_margin | sf temp=70 | 375.977 | mV | transistors, extracted array leaves, schematic row and output periphery |
| write_margin | fs temp=0 | 212.695 | mV | transistors, extracted array leaves, schematic row and output periphery |
| write_margin | fs temp=70 | 238.476 | mV | transistors, extracted array leaves, schematic row and output periphery |
| hold_colhalf | fs, 3sigma of 50 samples, mean - 3 sigma | 279.225 | mV | transistors, extracted array leaves, schematic row and output periphery |
| hold_colhalf | fs, 3sigma of 50 samples, mean + 3 sigma | 432.684 | mV | transistors, extracted array leaves, schematic row and output periphery |
| hold_colhalf | sf, 3sigma of 50 samples, mean - 3 sigma | 200.625 | mV | transistors, extracted array leaves, schematic row and output periphery |
| hold_colhalf | sf, 3sigma of 50 samples, mean + 3 sigma | 346.375 | mV | transistors, extracted array leaves, schematic row and output periphery |
| read_access | ss | 7.3148 | ns | transistors, extracted array leaves, schematic row and output periphery |
| critical_reads | tt segment=1 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_reads | tt segment=2 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_reads | ss segment=1 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_reads | ss segment=2 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_reads | ff segment=1 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_reads | ff segment=2 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_reads | sf segment=1 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_reads | sf segment=2 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_reads | fs segment=1 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_reads | fs segment=2 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_flips | tt segment=1 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_flips | tt segment=2 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_flips | ss segment=1 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_flips | ss segment=2 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_flips | ff segment=1 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_flips | ff segment=2 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_flips | sf segment=1 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_flips | sf segment=2 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_flips | fs segment=1 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| critical_flips | fs segment=2 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| standby_leak | ff | 0.917902 | nA | transistors, extracted array leaves, schematic row and output periphery |
| power | tt | 26.3525 | uW | transistors, extracted array leaves, schematic row and output periphery |
| model_tacc | tt | 1.62 | % | model against transistors, extracted array leaves |
| model_tacc | ss | 1.09 | % | model against transistors, extracted array leaves |
| model_tacc | ff | 1.42 | % | model against transistors, extracted array leaves |
| model_tacc | sf | 1.67 | % | model against transistors, extracted array leaves |
| model_tacc | fs | 1.27 | % | model against transistors, extracted array leaves |
| checkerboard | tt segment=1 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| checkerboard | tt segment=2 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| checkerboard | tt segment=3 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| checkerboard | tt segment=4 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| logic_failures | tt | 0 |  | Icarus, RTL and mapped controller |
| flow_setup_slack | tt | 2.7395 | ns | OpenROAD, routed controller |
| flow_hold_slack | tt | 0.2003 | ns | OpenROAD, routed controller |
| flow_violations | tt | 0 |  | OpenROAD, routed controller |
| checkerboard_1v0 (stretch) | ss segment=1 temp=0 vdd=1.0 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| checkerboard_1v0 (stretch) | ss segment=2 temp=0 vdd=1.0 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| checkerboard_1v0 (stretch) | ss segment=3 temp=0 vdd=1.0 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| checkerboard_1v0 (stretch) | ss segment=4 temp=0 vdd=1.0 | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| write_margin_0v9 (stretch) | tt temp=27 vdd=0.9 | 72.07 | mV | transistors, extracted array leaves, schematic row and output periphery |
| setup_hold_errors | tt | 0 |  | transistors, extracted array leaves, schematic row and output periphery, routed controller |
| setup_hold_errors | ss | 0 |  | transistors, extracted array leaves, schematic row and output periphery, routed controller |
| setup_hold_errors | ff | 0 |  | transistors, extracted array leaves, schematic row and output periphery, routed controller |
| setup_hold_errors | sf | 0 |  | transistors, extracted array leaves, schematic row and output periphery, routed controller |
| setup_hold_errors | fs | 0 |  | transistors, extracted array leaves, schematic row and output periphery, routed controller |
| standby_errors | ff | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| read_access_errors | ss | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| power_errors | tt | 0 |  | transistors, extracted array leaves, schematic row and output periphery |
| setup_hold_errors_1v0 | ss temp=0 vdd=1.0 | 0 |  | transistors, extracted array leaves, schematic row and output periphery, routed controller |
| model_read_access | ss | 7.335 | ns | model (stage delays from block runs at the corner) |
| rail_sag | sf temp=0 | 104.643 | mV | transistors, extracted array leaves, schematic row and output periphery |
| rail_sag | sf temp=70 | 113.825 | mV | transistors, extracted array leaves, schematic row and output periphery |
| rail_sag | fs temp=0 | 101.922 | mV | transistors, extracted array leaves, schematic row and output periphery |
| rail_sag | fs temp=70 | 116.53 | mV | transistors, extracted array leaves, schematic row and output periphery |
