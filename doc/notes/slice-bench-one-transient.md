# Slice bench: the bisection in one transient

The slice bench finds one slice's threshold by bisection over +-200 mV, nine halvings to 0.8 mV, and then repeats its first point (0 V). Each of the ten steps re-loads the deck (alterparam and reset), solves a new operating point of the slice with the whole ladder and bias, and runs a 6 ns transient with one sampling edge at 1 ns. The repeated point must give the same decision as the first, and its preamplifier output 0.1 ns before the sampling edge must come back within 1 uV. A bisection that runs on in one transient was tried against it. It saved no time and failed the 1 uV check in every sample, so it was not taken. Three smaller changes, which keep every decision, now take about half off each run (last section).

## Where a run's time goes

`signoff sim signoff/nikspread.toml slice --corner tt --samples 2 -j 2` was run on the schematic slice, and the run.sp of sample 1 was then run again with ngspice alone. In that copy a time stamp was printed before and after every reset and transient, and an `op` was added after each reset so that the operating point could be timed apart from the transient. The machine was shared with other work (load average about 7 on 8 cores), so the times are longer than in CI, where a run takes 18 to 28 s.

| Phase | Per run | Each, median (range) | Per run, total |
|---|---|---|---|
| Kit load and deck parse, up to the control block | 1 | 0.97 s | 1.0 s |
| Re-load (alterparam and reset) | 10 | 0.60 s (0.58 to 1.04 s) | 7.2 s |
| Operating point, gmin stepping, about 400 iterations | 10 | 0.62 s (0.34 to 0.97 s) | 6.7 s |
| 6 ns transient, 355 to 367 time points, about 1,030 iterations | 10 | 2.2 s (1.8 to 3.0 s) | 22 s |

The same sample took 35.5 s in the signoff run. The transient costs about 0.37 s for each simulated nanosecond, because the 20 ps print step is also the largest time step, so a quiet nanosecond costs as much as a busy one. The re-load and the operating point together cost about as much as 3.3 ns of transient.

## The one-transient deck that was tried

The clock ran on at 200 MHz through the leaf driver and 50 ohm as before. Each measured cycle was preceded by a conditioning cycle at -300 mV, which always decides low, so that every measured decision followed a low decision held in the SR latch. Low is also the state in which the threshold deck holds the latches. The input was the output of two behavioural sources, which gave -300 mV while a select pulse was high and the level of a DC source otherwise. The select pulse went low 1 ns after each conditioning edge, when that decision was in the SR latch, which left 4 ns for the level to settle. It went high again 3 ns after the measured edge, after the clock's falling edge, so that the conditioning level never met an unresolved decision. The control block set `stop when time` at the read of every measured cycle (50 ps before the next edge), read the decision there, set the next level with `alter` and continued with `resume`. A level changed only while the select pulse was high, so the change never reached the slice directly. Ten measured and ten conditioning cycles make 101 ns.

## Results against today's bench

Both decks were run on the schematic slice with `signoff sim ... --samples 8 -j 2` at tt and ss_cold, the one-transient deck in a copy that printed the threshold even when the repeated point moved. The wall time is that of the run folder, from the deck to the end of its log.

| Corner | Sample | Today (mV) | One transient (mV) | Difference (mV) | Repeated point moved (uV) | Today (s) | One transient (s) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 16.80 | 17.58 | 0.78 | 35.0 | 36.3 | 52.5 |
| tt | 2 | -31.64 | -32.42 | -0.78 | 25.8 | 50.0 | 53.5 |
| tt | 3 | 23.83 | 22.27 | -1.56 | 40.9 | 51.9 | 48.4 |
| tt | 4 | -10.55 | -10.55 | 0.00 | 31.4 | 49.7 | 47.2 |
| tt | 5 | -19.92 | -20.70 | -0.78 | 37.4 | 53.3 | 60.2 |
| tt | 6 | -12.89 | -12.89 | 0.00 | 35.7 | 44.3 | 56.6 |
| tt | 7 | -37.89 | -37.11 | 0.78 | 26.3 | 43.9 | 57.4 |
| tt | 8 | -12.89 | -11.33 | 1.56 | 32.6 | 62.9 | 59.2 |
| ss_cold | 1 | 16.02 | 16.80 | 0.78 | 52.9 | 43.4 | 58.9 |
| ss_cold | 2 | -29.30 | -29.30 | 0.00 | 50.6 | 46.9 | 54.2 |
| ss_cold | 3 | 28.52 | 28.52 | 0.00 | 61.8 | 39.7 | 55.6 |
| ss_cold | 4 | -13.67 | -13.67 | 0.00 | 56.1 | 43.9 | 52.2 |
| ss_cold | 5 | -20.70 | -20.70 | 0.00 | 63.0 | 46.6 | 50.5 |
| ss_cold | 6 | -12.11 | -11.33 | 0.78 | 57.5 | 45.7 | 52.1 |
| ss_cold | 7 | -41.80 | -41.80 | 0.00 | 50.3 | 39.9 | 60.3 |
| ss_cold | 8 | -30.08 | -28.52 | 1.56 | 44.7 | 68.5 | 44.1 |

| Corner | Sigma of 8, today | Sigma of 8, one transient | Mean difference | Median run, today | Median run, one transient |
|---|---|---|---|---|---|
| tt | 21.45 mV | 21.25 mV | 0.00 mV | 49.9 s | 55.0 s |
| ss_cold | 23.94 mV | 23.93 mV | +0.39 mV | 44.8 s | 53.2 s |

The thresholds agree within two steps of the search (1.56 mV), and sigma moves by 0.2 mV or less. Every conditioning cycle decided low. Because the machine's load changed between the batches, sample 1 at tt was also run four times with both decks side by side, one ngspice process each:

| Pair | Today | One transient |
|---|---|---|
| 1 | 51.6 s | 50.4 s |
| 2 | 39.3 s | 37.1 s |
| 3 | 37.6 s | 41.7 s |
| 4 | 38.0 s | 40.1 s |

The one-transient deck saves nothing within the scatter of a shared machine.

## Why it saves no time

The one-transient run took 19,304 iterations (18,922 of them in the transient, 6,065 accepted time points over 101 ns). Today's run takes about 14,300 (ten operating points of about 400 and ten transients of about 1,030) plus ten re-loads. The conditioning cycle is what makes every measured decision follow the same decision, and it costs a whole 5 ns cycle at the same 20 ps step. A measured point costs 10 ns of transient in one run, against 6 ns of transient, an operating point and a re-load today, which is about the same.

## Why the repeated point moves

A probe of the one-transient deck at tt, sample 1, saved the ladder taps and the bias nodes. At the repeated point vrp had moved by -8.8 uV and vrn by +7.8 uV from the first point, while the tail, the bias and the supply were the same to 0.3 uV. The taps carry the MIM capacitors of the ladder (51.6 by 51.6 um each), and the preamplifier's output swing reaches them through the reference pair. Read in the conditioning cycles, vrp - vrn went from -3.4 uV after the first to -18.2 uV after the ninth, a time constant of roughly 40 ns. At the first point the taps still hold the operating point's state, and at the repeated point they hold the search's history, so the preamplifier output differs by 26 to 41 uV at tt and 45 to 63 uV at ss_cold. Referred to the input that is under 0.03 mV, well below the 0.8 mV step, but the 1 uV check cannot hold in a transient that runs on.

## Altering the sources without a re-load

A copy of today's deck that sets the two input sources with `alter` and runs a new transient for each step, with no reset, was also run at tt for samples 1 and 2. It gave the same ten decisions, the same thresholds (16.80 and -31.64 mV) and the same repeated point as today's deck to the last digit, because every step still starts from its own operating point. Its iteration count is that of today's run. Run side by side with today's deck five times, it was faster in four pairs and 5.8 s faster in the median (about 15 %), which is the cost of ten re-loads:

| Pair | Today | Without re-load |
|---|---|---|
| 1 | 43.1 s | 45.2 s |
| 2 | 36.4 s | 26.6 s |
| 3 | 37.1 s | 29.0 s |
| 4 | 39.5 s | 33.7 s |
| 5 | 40.4 s | 35.2 s |

## The deck as changed

`bench/slice.sp` now differs from the deck above in three ways, each of which leaves every step's operating point and transient as they were up to the read:
- Steps 2 to 9 set the two input sources with `alter` and run a new transient without a re-load. The first point and the repeated point still come after `alterparam` and `reset`, so the 1 uV check compares two points solved after a fresh read of the deck.
- The decision is read 2.4 ns after the sampling edge, 50 ps before the clock falls, and the transient ends 50 ps later (3.45 ns instead of 6 ns). The tile's clock-to-output time is at most 1.18 ns at the four corners, so the decision is held in the SR latch by then. The 20 ps print step stays the largest step, since 3.45 ns / 50 is larger, so the time points up to the read are those of the 6 ns transient.
- `.option noopiter` sends each operating point straight to dynamic gmin stepping, where the direct solution ended every time after failing on the SR latch. On tt, sample 1, the deck with and without it printed the same 16 figures (decisions, preamplifier outputs, repeated-point shift, threshold) to the last digit, in 15.8 against 19.6 s.

Both decks were run side by side with `signoff sim signoff/nikspread.toml slice --corner CORNER --samples 8 -j 1` at tt and ss_cold, all four at once; signoff kept two runs of each going, so eight ngspice processes shared the 8 cores with a little other work (load average about 8). At tt a run of the changed deck took 13 to 27 s and one of today's deck 22 to 58 s. The span is from the first file of the eight run folders to the last log:

| Corner | Thresholds of samples 1 to 8, both decks (mV) | Span, today's deck | Span, changed deck |
|---|---|---|---|
| tt | 16.797, -31.641, 23.828, -10.547, -19.922, -12.891, -37.891, -12.891 | 198 s | 101 s |
| ss_cold | 16.016, -29.297, 28.516, -13.672, -20.703, -12.109, -41.797, -30.078 | 209 s | 110 s |

Every threshold is the same to the last printed digit, and sigma of the eight is 21.45 mV at tt and 23.94 mV at ss_cold with both decks. The changed deck finished first, so today's deck ran its last samples on a lighter machine, and the saving is at least the 49 and 47 % shown. The decks were not compared at ss_hot or ff_cold before CI; the README's results give the slice sigma of all 256 samples from the clean-clone CI run.
