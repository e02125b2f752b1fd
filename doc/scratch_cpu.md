# CPU time of the benches (scratch for issue 12, part 2)

Every ngspice run of a command bench now records its own CPU time, and every command bench notes its whole CPU time, so a signoff run's output folder says where the time went. We used that to measure what each kind of run costs at tt, counted the runs of every bench from the code, and cut the mismatch bench's code pick from two free-running runs to one.

## Accounting

- `run_deck` in halver/bench.py reaps each ngspice child by its own pid with `os.wait4` and writes its user and sys seconds beside the deck (run.sp gives run.cpu, as `user 35.112 sys 0.230`).
- Each command bench ends its log with `note: S CPU seconds with children, N ngspice runs`. S is the bench's own process plus every child it waited for (ngspice, Icarus, Verilator, OpenROAD). The note is printed on failure too.
- `python3 -m halver.runtime build/signoff/halver build/signoff/ilfd_core` prints a markdown table of CPU minutes of every bench at every corner or sample, with totals, and `--runs` lists every ngspice run with its kind (noise, free, model, lock, search, scan). It exits 1 on a deck without its record, a garbled record, a missing or garbled note, a run count that differs from the note's, or ngspice time above the bench's. .ci/run prints the table after the sign-off.
- The deck benches (startup, powerdown, injection) are listed as not accounted. Each deck ends in a .control section, and ngspice prints its resource summary only at the end of a batch run without one. `rusage` inside each deck's .control would print it. The decks were left alone here.
- `workers()` takes the process's affinity when HALVER_JOBS is unset, so `taskset -c 6,7` gives a pool of two.

## Unit costs

Every run was pinned to cores 6 and 7 with HALVER_JOBS=2, at tt, on the extracted core unless noted. The same run cost up to 1.6 times more while other helpers loaded the machine (a tt free-running run took 55.8 s at 11:55 and 35.3 s at 13:19), so both sets are given. The loaded set is the median of the first measurements. The quiet set was measured later with the machine near idle, and the search and scan figures in it are the loaded ones times 0.65, the ratio seen on the free-running and model runs.

| run | length | runs measured | loaded (CPU s) | quiet (CPU s) |
| --- | --- | --- | --- | --- |
| noise sizing (.noise) | | 6 | 2.3 | 2.1 |
| free-running | 40 ns | 7 and 3 | 57 (46 to 66) | 37 (35 to 38) |
| model parameter run | 99 ns | 21 and 2 | 102 (76 to 128) | 82 (80 to 85) |
| lock run, the lock bench's vectors | 70 ns | 1 and 1 | 91 | 84 |
| search run | 74 ns | 13 | 79 (72 to 101) | 51, scaled |
| search run, core schematic (peaking) | 74 ns | 20 | 45 (37 to 57) | 29, scaled |
| lock map code-stepping scan | 402 to 474 ns | 3 | 322 (290 to 352) | 209, scaled |
| stepped free-running run, code 0 then 15 | 52 ns | 3 and 2 | 49 to 56 | 39 to 42 (ss_cold, ff_hot) |
| startup deck, bias alone | 13.5 us | 2 | 27 | 27 |
| powerdown deck | 50 ns | 1 | 98 | 98 |
| injection deck (AC) | | 1 | 5 | 5 |

Run beside a 40 ns run, the stepped run cost 1.17 to 1.22 times as much, and the estimates below take 1.2. The deck figures are the wall or process times of signoff sim itself, since the decks leave no record. The commands were:

```
export HALVER_JOBS=2
taskset -c 6,7 signoff sim signoff/ilfd_core.toml core --corner tt -j 2 --out build/cpu/core_tt
taskset -c 6,7 signoff sim sweeps/halver_sweeps.toml wake --corner tt -j 2 --out build/cpu/wake_tt
taskset -c 6,7 signoff sim signoff/halver.toml lockrange --corner tt -j 2 --out build/cpu/lockrange_tt
taskset -c 6,7 signoff sim signoff/halver.toml lockmap --corner tt -j 2 --out build/cpu/lockmap_tt
taskset -c 6,7 signoff sim signoff/halver.toml peaking --corner tt -j 2 --out build/cpu/peaking_tt
taskset -c 6,7 signoff sim signoff/halver.toml mismatch --corner ss_cold --samples 2 -j 2 --out build/cpu/mismatch_before
taskset -c 6,7 signoff sim signoff/halver.toml startup --corner tt --samples 2 -j 1 --out build/cpu/startup_tt
taskset -c 6,7 signoff sim signoff/halver.toml injection --corner tt -j 2 --out build/cpu/injection_tt
python3 -m halver.runtime --runs build/cpu/core_tt build/cpu/wake_tt build/cpu/lockrange_tt build/cpu/lockmap_tt
```

The quiet set repeated the first two as build/cpu/core_tt2 and build/cpu/wake_tt2. The whole benches measured as follows, all loaded but the last two.

| bench | corner | ngspice runs | ngspice CPU min | bench CPU min |
| --- | --- | --- | --- | --- |
| lockrange | tt | 19 | 26.42 | 26.81 |
| lockmap | tt | 22 | 43.66 | 45.28 |
| peaking | tt | 22 | 15.67 | 15.72 |
| wake | tt | 6 | 7.78 | 8.05 |
| mismatch | ss_cold, samples 1 and 2 | 5 and 5 | 4.79 and 5.00 | 4.83 and 5.03 |
| logic | none | 0 | 0 | 1.07 |
| wake, quiet | tt | 6 | 5.43 | 5.63 |

The lock map's scans were 0.40 to 0.47 us and took 4.8 to 5.9 CPU minutes each. Its Python and Icarus took 1.6 CPU minutes.

## Estimated CPU time of CI

This is an estimate from the unit costs above, not a CI run. The runs were counted from the code. ss_cold and ff_hot are taken to cost as tt does. The lock bench's candidate codes come from the datasheet's tuning line (6 codes at each corner), its 60 ns code 0 run is counted as a lock run, and lockrange is taken to need 13 search runs at every corner, as it did at tt (2 to 4 an edge, so 12 to 24).

| bench | corner | runs | quiet (CPU min) | loaded (CPU min) |
| --- | --- | --- | --- | --- |
| lock | ss_cold | 1 noise, 2 free, 6 model, 4 lock | 15.1 | 18.2 |
| lock | tt | 1 noise, 2 free, 6 model, 6 lock | 17.9 | 21.2 |
| lock | ff_hot | 1 noise, 2 free, 6 model, 4 lock | 15.1 | 18.2 |
| lockrange | ss_cold | 1 noise, 2 free, 3 model, 13 search | 16.4 | 24.2 |
| lockrange | tt | 1 noise, 2 free, 3 model, 13 search | 16.4 | 24.2 |
| lockrange | ff_hot | 1 noise, 2 free, 3 model, 13 search | 16.4 | 24.2 |
| lockmap | tt | 1 noise, 2 free, 16 model, 3 scan | 33.6 | 45.2 |
| peaking | tt | 1 noise, 1 free and 20 search on the core's schematic | 10.1 | 15.6 |
| mismatch | ss_cold, 10 samples | 10 noise, 20 free, 20 lock | 40.7 | 49.7 |
| core (ilfd_core) | ss_cold, tt, ff_hot | 3 noise, 3 free | 2.0 | 3.0 |
| startup | 10 samples at each corner | 30 decks | 13.5 | 13.5 |
| powerdown | ff_hot | 1 deck | 1.6 | 1.6 |
| injection | tt | 1 deck | 0.1 | 0.1 |
| fault bias_startup | startup_wake, 30 points | 30 decks | 13.5 | 13.5 |
| fault replica_width | core_swing, 3 corners | 3 noise, 3 free | 2.0 | 3.0 |
| total | | | 214 | 275 |

The logic bench (1.1 CPU minutes), the flow bench, the logic fault, LVS, DRC and extraction come on top and were not measured here. The two columns bracket the 297 CPU minutes that the issue measured pinned to two cores. The 43 model runs take 59 to 73 CPU minutes, over a quarter of the whole, and the 39 lockrange searches 33 to 51. Both are set by the accuracy of the model and of the edges, so the cuts below leave them alone. The finger-merged netlist, which makes every extracted run cheaper, is where they get faster.

## Cuts

### Mismatch code pick from one free-running run (in, f1e35ce)

Each mismatch sample used to run codes 0 and 15 free-running for 40 ns each to fit its tuning line. It now runs one 52 ns deck that starts at code 0 and steps the code pins to 15 at 32 ns. Code 0 builds up fastest and is settled by 30 ns. Code 15's tank is then already swinging and settles within 16 ns of the step, where from pd release it needs about 38 ns at ss_cold (its frequency was still 0.7 MHz off at 35 ns in sample 1). Code 0 is read over 22 to 32 ns and code 15 over 42 to 52 ns. The time step, tolerances and noise are unchanged.

The pick at 4.2 GHz sits close to a boundary at ss_cold: sample 1 lies 1.31 MHz (in free-running frequency) on the code 6 side of the midpoint between codes 6 and 7, and sample 2 lies 0.80 MHz on the code 7 side. Samples 1 and 2 are therefore a hard test of the pick, and both kept their codes.

| ss_cold | sample 1, before | sample 1, after | sample 2, before | sample 2, after |
| --- | --- | --- | --- | --- |
| code 0 free-running (GHz) | 2.382705 | 2.382724 | 2.384843 | 2.384864 |
| code 15 free-running (GHz) | 1.845159 | 1.845176 | 1.847174 | 1.847168 |
| code at 4.2 and 4.8 GHz | 6 and 0 | 6 and 0 | 7 and 0 | 7 and 0 |
| locked, divider ok | all | all | all | all |
| settle at 4.2 and 4.8 GHz (ns) | 15.4 and 14.3 | 15.4 and 14.3 | 14.71 and 15.13 | 14.71 and 15.13 |
| swing at 4.2 and 4.8 GHz (mVpp) | 1044 and 1363 | 1044 and 1363 | 1237 and 1594 | 1237 and 1594 |
| chain_ok | 1 | 1 | 1 | 1 |
| free-running CPU (s) | 108.1 | 48.4 | 111.6 | 47.0 |
| bench CPU (min) | 4.83 | 3.30 | 5.03 | 3.17 |

The frequencies moved by 20 kHz at most against the 0.8 MHz margin. The lock runs are the same decks with the same codes and seeds, so every lock figure is unchanged. The before and after runs met different loads (the lock runs took 86 to 94 s before and 69 to 75 s after), so the saving was also measured side by side: with sample 1's mismatch, two 40 ns runs took 89.1 s and the stepped run 52.1 s (two copies, run beside them), 42% less. On the nominal corners it was 69.5 s against 42.3 s at ss_cold and 66.0 s against 38.7 s at ff_hot. Over the row's 10 samples this saves about 5.0 CPU minutes (quiet) to 7.7 (loaded), from 40.7 to 35.7 or from 49.7 to 42.0.

Commands: `taskset -c 6,7 signoff sim signoff/halver.toml mismatch --corner ss_cold --samples 2 -j 2` before and after, with HALVER_JOBS=2. The datasheet's run table should now read "1 free-running run of 52 ns that steps code 0 to 15, and 2 lock runs of 70 ns a sample".

### The tuning-line ends of lock, lockrange and lockmap (proposed)

`model.free_ends` runs codes 0 and 15 for 40 ns each in the lock bench (three corners), lockrange (three corners) and lockmap, and also in wake, bandmap and searches outside CI. The same stepped run would save one run of the two in each, 7 in CI, about 3.5 CPU minutes quiet or 5.4 loaded. These benches also print each end's swing and M_inj current from the last 10 ns, so we compared all three figures on the nominal corners (separate 40 ns runs against one stepped run, same seeds). The ss_cold and ff_hot pairs took their header from the core's configuration, which keeps ngspice's default reltol where the halver configuration sets 1e-4. Both runs of each pair used the same header.

| corner | code | frequency (GHz), separate and stepped | swing (mVpp) | M_inj (mA) |
| --- | --- | --- | --- | --- |
| ss_cold | 0 | 2.383867, 2.383878 | 1315.9, 1314.5 | 1.0772, 1.0780 |
| ss_cold | 15 | 1.846477, 1.846475 | 758.8, 758.8 | 1.0526, 1.0529 |
| tt | 0 | 2.497615, 2.497632 | 2114.3, 2113.8 | 1.7397, 1.7396 |
| tt | 15 | 1.951065, 1.951055 | 1325.0, 1324.4 | 1.6922, 1.6923 |
| ff_hot | 0 | 2.611423, 2.611449 | 2987.6, 2987.0 | 2.7075, 2.7062 |
| ff_hot | 15 | 2.058419, 2.058403 | 2165.8, 2165.6 | 2.7291, 2.7279 |

The model's runs start from these frequencies, so a 26 kHz move is far inside their steps, but the lock bench's windows and picks should still be compared at the three corners before this goes in. It needs halver/model.py, which this change did not touch. The stepped run would then move from benches/mismatch.py into halver/bench.py.

### The start-up fault on a short run (proposed, configuration)

The bias_startup fault reruns the startup_wake row, which is 10 samples at each of three corners, so it costs 30 startup decks, about 13.5 CPU minutes and 7 minutes of wall time on two cores, to show one row failing. A fault may instead name an own command (`command` and `says` in `signoff help project`), for example one corner and two samples of the startup bench, which would cost under a minute. What the rows judge is unchanged. This is a change to signoff/halver.toml, which is outside this change.

### Smaller

- The peaking search bisects a 2.5% bracket five times. A 1.25% bracket about the edges measured so far would reach the same 3.5 MHz in four halvings and save 4 runs on the core's schematic, about 2 to 3 CPU minutes, but an edge outside it costs a move of five runs, and the edges found may shift by one step.
- Shorter free-running runs do not pay. At ss_cold code 15 is still 0.7 MHz off at 35 ns and only settles near 40 ns, and the pick at 4.2 GHz has under 1 MHz of margin.

## Not run

- The whole CI, on all cores or on two. The table above is an estimate.
- The flow bench, the logic fault, LVS, DRC and extraction, which have no ngspice runs and no record here.
- lock at any corner and lockrange at ss_cold and ff_hot. Their counts are from the code and from tt.
- The proposed cuts other than the mismatch code pick.
- The mismatch bench at the crossed corners of `make crossed`, where code 15 may build up more slowly than at ss_cold. The stepped run gives code 15 16 ns after the step there too.
