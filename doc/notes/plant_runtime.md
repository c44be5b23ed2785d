# Plant characterisation run time

Every lane and model run characterises the plant of its corner (benches/plant.py), so a CI run characterises it seven times: the model bench at tt, ss and ff and the lane at tt, ss, ff and ss with wireload 2. The decks used to run two at a time in threads, the legs beside the ladder and the threshold search and the word/8 train beside the word/2 train. signoff gives each bench one core and runs as many benches at once as there are cores, so the decks now run one after another in the bench's own process.

## Cost of each deck

The CPU of each ngspice run was read from os.wait4 by a diagnostic script (not committed) that called plant.characterise at the locked corner with the header that `python3 -m benches.plant --corner C` builds, and train.build_model at tt for the pulse deck. The runs are of commit a33e95f (before) and a8f89b2 (after), on the transistor schematic, on a machine shared with other jobs. The runs before had two decks at a time, as that commit ran them. The CPU of one deck varied by up to 15% between runs, and the iteration counts (`rusage all` at the end of the deck, run alone) are the steadier measure.

| Deck | tt before | tt after | ss before | ss after | ff before | ff after | ss, wireload 2, before | ss, wireload 2, after |
|---|---|---|---|---|---|---|---|---|
| legs | 15.9 s | 9.5 s | 24.9 s | 11.5 s | 20.5 s | 12.4 s | 22.5 s | 10.2 s |
| ladder | 2.3 s | 1.4 s | 1.5 s | 1.3 s | 2.8 s | 2.2 s | 1.6 s | 0.9 s |
| first-decision threshold | 10.4 s | 9.5 s | 10.3 s | 9.4 s | 11.9 s | 11.0 s | 9.6 s | 8.4 s |
| word/8 train | 17.3 s | 9.4 s | 16.8 s | 8.8 s | 15.0 s | 8.5 s | 14.4 s | 10.8 s |
| word/2 train | 56.8 s | 52.6 s | 79.6 s | 72.0 s | 62.1 s | 55.9 s | 66.6 s | 72.0 s |
| plant in all | 102.7 s | 82.4 s | 133.2 s | 102.9 s | 112.3 s | 90.0 s | 114.7 s | 102.3 s |

The pulse deck of benches/pulses.py, which train.build_model runs after the plant at the settled codes, took 111.5 CPU s at tt before and 97.4 s after with the same deck. It is the largest deck of the characterisation and was left as it is.

The tt decks of these runs, each run again alone with `rusage all` at the end (the threshold and word/2 train decks before, with `noopiter` added, are the decks after), took these iterations:

| Deck | Before | After |
|---|---|---|
| legs | 1,112 | 587 |
| first-decision threshold | 4,263 | 3,347 |
| word/8 train | 6,212 | 3,599 |
| word/2 train | 22,251 | 20,215 |

## Changes

The legs took six dc sweeps, one for each temperature and supply, and each started from an operating point solved from scratch with dynamic gmin stepping. The output node is now a behavioural source at a share of the driver supply, vcal follows vdrv through a 0 V source, and one nested sweep a temperature steps the share inside the supplies, so each supply's sweep goes on from the last point of the one before. On the a33e95f tt deck cut to 0 °C, run alone, the nested sweep took 314 iterations against 698 for the three separate sweeps, and the currents agreed within 1.6e-8. The drops are read back from the written supply and output columns, and a sweep at another supply than the plant's fails.

In every deck of the plant the direct solve of the operating point ran its 100 iterations without converging before dynamic gmin stepping took over. On the circuit of the a33e95f tt word/2 train it did not converge with 400 or 1,000 iterations either. The decks now set `noopiter`, which goes to gmin stepping at once. That operating point then took 75 iterations against 176 and gave the same node voltages to 11 digits, and the tt threshold and word/2 train decks with `noopiter` added printed every decision and input difference as before. The replica bench's eight operating points of the zcal block took 1,018 iterations against 1,730 with the same rext, pdmid and sink figures.

The word/8 train runs at a 40 ps limit instead of 20 ps, with the held clock. Run alone on the a33e95f decks at tt, ss and ff, the input differences that the train prints moved by at most 7e-8 V (ss), every decision was the same, and the residue was the same to the printed digits. In the characterisations below the residue moved by 5e-9 V at ff, one step of the printed measure.

## Attempts

The word/2 train at a 20 ps limit (with noopiter, on the a33e95f decks, run alone) decided every step of its searches as at 10 ps at tt and ff, in 5,223 time points against 7,983 at tt. At ss nine of its 28 transients stopped on a time step too small at node hi, 84 to 102 ps after the end of the second rising clock edge, and the searches moved, so the train keeps 10 ps.

## Figures

Largest change of each plant table after against before, from the same runs:

| Table | tt | ss | ff | ss, wireload 2 |
|---|---|---|---|---|
| replica_pu_ohm | 1.8e-7 | 2.6e-8 | 5.3e-8 | 2.6e-8 |
| replica_pd_ohm | 9.8e-10 | 1.0e-9 | 7.2e-10 | 1.0e-9 |
| ref_v, trimref_v | 0 | 0 | 0 | 0 |
| offset_v, loop_after_one_v, loop_after_zero_v | 0 | 0 | 0 | 0 |
| memory_trim_v | 0 | 0 | 5e-9 V | 0 |

The changes of the leg tables are relative, the largest at 100 °C, 0.665 V, code 0 and a drop of 14/32 of the supply at tt. The pulses at tt and the codes they were taken at were the same.

## Replica bench

`python3 -m benches.replica --corner tt` printed bench_cpu_s = 65.2 at a33e95f and 53.8 at a8f89b2, with every printed figure the same. A second run of each commit, with each deck's CPU read as above, gave:

| Deck | a33e95f | a8f89b2 |
|---|---|---|
| legs at the corner's supply | 7.7 s | 5.6 s |
| ladder | 0.8 s | 0.4 s |
| first-decision threshold | 12.0 s | 8.0 s |
| replica operating points | 7.5 s | 4.4 s |
| driver transient | 38.7 s | 35.2 s |

The bench now runs its crossed cases one after another. The driver transient, with the pad voltages written from copies of the a33e95f decks, settles the differential pad voltage to 1e-6 within 321 ps of the start and 232 ps of each code step at tt, and within 286 and 208 ps at ss, against the 400 and 300 ps that the deck simulates.

## No-write test

The no-write test of tests/test_train.py characterised the whole tt model, about 5 CPU minutes. It now runs train.build_model at tt with the ladder deck on the transistors and the rest of the plant from the stored tt case, and audits every file that the process opens. `python3 -m pytest -q tests/test_train.py -k writes_nothing` took 7.1 CPU s with pytest itself at a8f89b2.
