# Ramp and supply step read from the plant's decisions

The model bench's ramp_us, ramp_span_c and supply_step_pct were read from the set points that the cocotb cases applied, so they could fail only if a literal in the case was edited. The plant now records the time, supply and temperature of every comparator decision that the logic asks of it (Plant.evaluated), with the temperature held at the ends of the characterised range as its tables are. ramp_us and ramp_span_c run from the first to the last decision inside the ramp, and supply_step_pct compares the supply at the last decision before each step with the first decision after it, as a share of the higher of the two. A loop that stops deciding halfway through the ramp reads about half the span and fails ramp_span.

The loop decides only inside its update windows, one every 327.68 ns, and the straight 200 µs ramp had moved off 0 °C before the first of them and not yet reached 100 °C at the last. A run of the ramp case alone on the old tt model case (`python3 -m tb.runner tests/cases/model_tt.json --case ramp`, the tree of 3afe359 with a hold of 1 ps at each end, schematic) read ramp_span_c 99.95 and ramp_us 199.956, so ramp_span (100 °C or more) failed. The ramp now holds each end for one update period inside its 200 µs, which leaves 199.34 µs for the straight part. The same run with the hold read ramp_span_c 100.0 and ramp_us 199.956, with the ramp's worst leg error at 5.502% in both runs.

`python3 -m benches.model_bench --corner tt` before (a33e95f) and after (62c21ae), schematic, on a shared machine:

| Figure | a33e95f | 62c21ae |
|---|---|---|
| ramp_us | 200 (set points) | 199.956 (decisions) |
| ramp_span_c | 100 (set points) | 100 (decisions) |
| supply_step_pct | 5 (set points) | 5 (decisions) |
| ramp_z_error_pct | 5.502 | 5.502 |
| ramp_max_step | 1 | 1 |
| supply_recovery_us | 0 | 0 |
| reset_to_ready_us | 42.28 | 42.2818 |
| eye_height_mv | 82.11 | 82.11 |
| bench_cpu_s | 305.8 | 311.3 |

The bench now prints these figures to six digits instead of four, because 199.956 µs printed as 200 and a ramp just past its limit would have printed as the limit.
