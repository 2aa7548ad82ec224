# Model soak

Random reads, writes and idle cycles ran through the real-number model
(rtl/inibit_model.sv with the controller's RTL) against the reference memory
of its self-checking bench. Every read was compared bit by bit, each Q edge
to the picosecond of its stage delays, and the model judged the timing rules
on every cycle. The read path took the model's default delays, the budget
figures of the plan.

| figure | value |
|---|---|
| random cycles | 1000000 |
| CLK cycles in all, with reset and the first write of every word | 1000130 |
| reads | 449696 |
| writes | 450245 |
| cycles with CEN high | 100059 |
| errors (wrong or mistimed Q, and broken timing rules) | 0 |
| timing rules the model reported broken | 0 |
| seed | 1 |
| read access of the model, reading 0 / 1 | 8.300 / 8.300 ns |
| wall time | 62.2 s |
| CPU time (iverilog and vvp) | 62.3 s |
| peak memory of one process | 15 MB |

Written by `make model`, which runs `python3 tools/model_soak.py --cycles 1000000 --seed 1 --out runs/model_soak.md`, on commit 30a0011, 2026-12-24, one core.
