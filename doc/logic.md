# Receiver logic (rx_logic)

rx_logic takes the lane's 8 data and 8 edge bits every ck250 cycle, pairs two cycles into a 16-bit word at 125 MHz, checks it against PRBS7 or PRBS31, and closes a bang-bang CDR loop through the interpolator code. A sequencer trains the CTLE setting by horizontal margin and declares lock. The RTL is in rtl/, one module a file, and lints clean with `verilator --lint-only -Wall --top-module rx_logic -Irtl rtl/*.sv`.

| Module | Contents |
|---|---|
| rx_arith_pkg | count_ones, shared by rx_cdr and rx_prbs |
| rx_clocking | reset synchroniser, word enable and word_clk_o |
| rx_gearbox | last 1:2 stage, data and edge bits in time order |
| rx_prbs | PRBS7 and PRBS31 checker and generator |
| rx_cdr | Alexander vote, phase detector health, accumulator, integral path, frequency measurement |
| rx_pi_drive | code register, decoder, late lines, steering and sign lines |
| rx_sequencer | bring-up state machine, margin scan, lock, loss of lock and recovery |
| rx_regs | register block |

The package file sorts ahead of every module file, so a tool that reads rtl/*.sv in name order (Icarus through verif/run.py, Verilator, the flow) meets the package first.

## Clocking and reset

Every flop runs on ck250_i. The word logic is enabled on every other edge by a toggle flop, so the design has one clock for synthesis and simulation. word_clk_o comes from its own flop and rises at the edges where the word logic updates. The gearbox's first half, the clocking flops and the steering and sign lines load at every edge. rst_ni resets every flop asynchronously, and its release passes two synchroniser flops first.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| ck250_i | in | 1 | 250 MHz word clock of the lane |
| rst_ni | in | 1 | reset, active low, asynchronous assertion |
| d_i | in | 8 | data bits d0 to d7 of the lane |
| e_i | in | 8 | edge bits e0 to e7 of the lane |
| reg_addr_i | in | 4 | register address |
| reg_wdata_i | in | 16 | write data |
| reg_we_i | in | 1 | write strobe |
| reg_re_i | in | 1 | read strobe |
| reg_rdata_o | out | 16 | read data, held until the next read |
| word_o | out | 16 | received data (or the generator), bit 0 earliest |
| word_clk_o | out | 1 | 125 MHz word clock |
| t_o | out | 16 | steering lines t1 to t16 |
| si_o, sq_o | out | 1 each | sign lines of the I and Q axes |
| long_o | out | 1 | CTLE setting, high for long |
| lock_o | out | 1 | lock declared |
| fail_o | out | 1 | a training failed, cleared when a later training locks |

The bus is sampled on the ck250 edges at which word_clk_o rises. A write takes effect there, and a read loads reg_rdata_o there. The side effects of a write (restart, clearing the error count) act one word clock later.

## Data path

The gearbox puts each ck250 word in time order (d0 d4 d1 d5 d2 d6 d3 d7) and the edge bit ahead of each data bit (e4 e0 e5 e1 e6 e2 e7 e3), then joins two ck250 words into one word with bit 0 earliest. Edge bit k of a word lies between data bits k-1 and k, and edge 0 pairs with the last data bit of the previous word.

The checker seeds itself. Out of sync it predicts each bit from the bits received before it, and it enters sync after a word with no error. In sync it runs its own register and counts every bit that differs, so an injected error is counted once. A word with 4 or more errors drops sync. A word is good when the checker is in sync, its register is nonzero, the word has at least two transitions and no error. An input stuck at 0 syncs with a zero register, and one stuck at 1 never syncs, so neither gives a good word.

The generator runs from reset with a register of ones. CONTROL bit 5 puts it on word_o in place of the received data.

## CDR loop

Each word gives an early count e and a late count l over its 16 edge samples. An edge equal to the data bit before it is early (the code should rise), and one equal to the bit after it is late. The proportional path takes the margin m = e - l, and the integral path takes only its sign v. The accumulator a and the frequency f are kept in codes with 14 fractional bits (LSB 2^-14 codes):

- s = a + f + w m, with the weight w = VoteWeightLsb = 1280 for each early edge over late
- a step of +1 when s >= 2^14, of -1 when s <= -2^14, and then a = s minus 2^14 times the step, held within ±(2^14 - 1)
- f = f + 8 v, limited to ±8191 (integral gain 2^-11 codes a word per vote)

Near lock the early and late edges of a word nearly balance, so m is small and the code moves little. When the phase is far off, all of a word's transitions vote one way, and a PRBS7 word with its 8 transitions on average moves the code 8 w / 2^14 = 0.625 code a word. A word of 16 early edges adds more than one step, so the remainder after a step is clamped and the code still moves at most one step a word. VoteWeightLsb is one localparam of rx_cdr, and verif/reference.py holds the same loop constants for the bench's step prediction. How w and the latency were chosen is in "CDR gain and latency" below.

f advances the code by f / 2^14 codes a word, so one LSB of f is 2^-14 codes a word, or 0.119 ppm of frequency offset. The limit of ±8191 is about ±980 ppm. A frozen loop (StScan, StWalk) takes no votes while f still turns the code, and in StFail, StIdle and StForce neither path moves the code.

The integral path wanders by a few ppm in lock (after lock the cases below read it 0.7 to 8 ppm away from the transmitter's offset), and a scan frozen for 2048 words would drift by about one code for each ppm. The frequency for the scan is therefore measured from the phase. P counts the loop's steps from the start of StLearn, and at the end

f = (sum of P over words 2048 to 2559 minus sum of P over words 0 to 511) / 64,

which is the mean code change over 2048 words in the same units. The frozen scan turns the code with this f.

### Phase detector health

rx_cdr judges every word for the sequencer, whether or not the loop takes its vote:

- clean: no edge sample lies between two equal data bits and differs from them,
- raw vote sign: early or late in the sense above, or neither,
- transitions: at least two transitions in the word, counting the one from the previous word.

These are registered at the same word edge as the checker's good flag, so the sequencer sees all four for the same word. A dead, stuck, square-wave or random edge sampler breaks the first rule on live PRBS data and never reaches StLearn. One that copies a neighbouring data bit stays clean but votes one way only, so it never locks.

## Interpolator controls

The code register follows its target (the tracked phase plus the scan offset, or the forced code) one step a word, in the shorter direction. In tracking it moves with the loop's step in the same word. Code c is decoded as quadrant q = c / 16 and position j = c mod 16. Lines t1 to tn are high with n = j in quadrants 0 and 2 and n = 16 - j in quadrants 1 and 3, si is high in quadrants 1 and 2, and sq in quadrants 2 and 3.

The steering and sign lines load the decoded next code at the word edge where the code register loads it. To keep the step decision off the decoder, both neighbours of the code register are decoded in advance and the step only selects between them. The decoded code is also kept in late lines, which load at every word edge and which the steering and sign lines copy at the edge between word edges.

A sign line changes only while its axis carries no current (all 16 units on Q for si, none for sq), before and after its change, and never on the same edge as a steering line. At a quadrant boundary that holds only at position 0 of the upper quadrant, which sets the order:

| Step | Word edge | Next ck250 edge | Next word edge |
|---|---|---|---|
| within a quadrant | steering lines | | free |
| rising across a boundary | steering lines | sign line (from the late lines) | free |
| falling across a boundary | sign line | steering lines (from the late lines) | no step |

After a falling crossing the code register takes no step at the next word edge, so the steering lines never move twice within one word clock. A loop step made in that word moves the phase, and the code walks to it one word later. The code moves at most one step a word clock in every state.

## Latency

| ck250 edge | Event |
|---|---|
| n - 1 | first half of a word driven on d_i, e_i |
| n | first half captured |
| n + 1 | second half captured, word register and its early and late counts loaded |
| n + 3 | vote, accumulator and step, code register and steering lines (on a rising crossing the sign line follows at n + 4) |
| n + 4 | steering lines of a step that falls across a quadrant boundary, whose sign line moved at n + 3 |

From the first half of the word whose vote completes a step to the change on the t lines is 4 ck250 cycles, 2 word clocks, and 5 cycles (2.5 word clocks) for a step that falls across a quadrant boundary, against the limit of 4 word clocks. A step the loop makes in the word after a falling crossing shows one word later, at 3 word clocks. The early and late counts are taken from the gearbox's next word and registered with the word, so the popcount sits on a one-period path from the lane inputs and the first half, and the path from the counts through the accumulator and the decoder into the code, the phase and the steering lines has the two periods of a word clock (flow/rx_logic.sdc). The testbench measures the latency in every case.

## CDR gain and latency

The proportional path and the latency were chosen from the jitter tolerance and the dither together. A bang-bang loop that slews s codes a word with D word clocks of latency dithers about 2(D + 1)s + 1 codes peak to peak, and 1.0 UIpp at 1 MHz needs a slope of 0.8 code a word, so the loop must slew fast when the phase is far off and stay quiet near lock. We first shortened the latency from 3 to 2 word clocks, which is as short as the word register and the quadrant-boundary sequencing allow. With one signed vote a word, no weight met both the dither row (at most 4 codes at ±300 ppm) and the 1 MHz row (at least 1.0 UIpp). We then moved the proportional path to the count of early edges over late ones, which gives a small correction near lock, where a word's edges nearly balance, and the full slew when all of them vote one way.

`make loop-study` runs the loop of verif/loop_study.py, the bench's reference filter held back by D word clocks, around the model of the long channel at tt (long setting). The table below was made on tests/cases/model_tt.json with the 8 and 3 ps allocations of the timing budget. The budget now takes measured items that that file does not hold, so the target reads the tt model of `make jtol-sweep` (build/jtol/model_tt.json) and stops with a message when it is missing. It starts at the centre of the 1e-12 eye with the frequency term preset, settles for 1,500 words, and takes the dither over 2,048 words as the lock cases do (one sample a word, peak to peak about the trend) and the jitter tolerance with the search and criterion of the model bench (doc/model.md). No slip or bit error occurred in any of these runs.

| Proportional path | Weight (LSB) | D | Dither PRBS7, +300 and -300 ppm | Dither PRBS31, +300 and -300 ppm | Tolerance at 1 MHz | Tolerance at 10 MHz |
|---|---|---|---|---|---|---|
| signed vote | 4096 | 2 | 3.02, 2.63 | 3.96, 3.87 | 0.68 | 0.47 |
| signed vote | 6144 | 2 | 3.36, 3.23 | 4.74, 5.19 | 0.76 | 0.47 |
| signed vote | 8192 | 2 | 3.58, 3.78 | 5.20, 5.43 | 0.92 | 0.47 |
| signed vote | 8192 | 3 | 3.98, 4.15 | 5.55, 6.18 | 0.92 | 0.47 |
| early minus late edges | 1024 | 2 | 1.91, 2.00 | 3.75, 3.67 | 0.92 | 0.47 |
| early minus late edges | 1280 | 2 | 2.01, 2.00 | 4.27, 3.57 | 1.125 | 0.47 |
| early minus late edges | 1280 | 3 | 2.16, 2.11 | 4.22, 3.78 | 1.125 | 0.47 |
| early minus late edges | 1536 | 2 | 2.11, 2.45 | 4.57, 4.62 | 1.25 | 0.47 |

Dither in codes peak to peak, tolerances in UIpp, which the search finds on its steps of 0.92, 1.0, 1.125 and 1.25 near 1 UIpp. We chose the edge count with a weight of 1280 at 2 word clocks. It halves the PRBS7 dither of the signed vote and tolerates more jitter at 1 MHz than any signed vote. A weight of 1536 tolerates more, but its PRBS31 wander passes 4 codes, and 1024 misses the 1 MHz row. A third word clock of latency costs dither and gains nothing here.

The PRBS31 figures are not a limit cycle. The long channel's crossings move with the pattern's long runs, and any loop that tracks 1 MHz follows that wander too, so even a weight of 1024 moves 3.7 codes on PRBS31. The lock case on PRBS31 holds the same 4-code budget as the PRBS7 cases, and with a weight of 1280 it passes by a small margin.

The model bench confirmed the choice on the RTL at every corner (`signoff sim signoff/forcml.toml model --corner C`, rx_logic on Icarus around the model fitted from that corner's block runs, schematic netlists with the extracted clock path), and the whole CI run at commit 702307a gave the same figures:

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Dither, worse of +300 and -300 ppm, codes | 2.27 | 2.06 | 3.01 | at most 4 |
| Jitter tolerance at 1, 2 and 10 MHz, UIpp | 1.125, 0.63, 0.58 | 1.0, 0.63, 0.52 | 1.125, 0.68, 0.58 | at least 1.0 and 0.4 at 1 and 10 MHz |
| Margin at 1.0 UIpp and 1 MHz | 58.8 ps | 49.9 ps | 68.0 ps | at least 0 |

With one signed vote a word at a weight of 8192 the same bench gave 4.19, 4.30 and 4.56 codes of dither and 1.00, 0.92 and 1.00 UIpp at 1 MHz, so that setting missed both rows.

## Bring-up sequencer

| State | Code | Action | Leaves when | Time-out |
|---|---|---|---|---|
| StIdle | 0 | clears the loop, the results and ERRORS, holds the code | next word | 1 word |
| StAcquire | 1 | loop runs, long setting first | 64 words in a row good and clean | 1024 words: long retries in short, short goes to StFail |
| StLearn | 2 | loop runs, frequency measured | 2560 words, f loaded | fixed length |
| StScan | 3 | votes frozen, offset 0 to 63, 32 words a code, words 8 to 31 judged | 64 codes, then the other setting, then StWalk | fixed, 2048 words a setting |
| StWalk | 4 | picks the setting, walks to the middle of its run | code at the target, offset folded into the phase | 64 words, StFail |
| StTrack | 5 | loop runs | lock rule, to StLocked | 1024 words, StFail |
| StLocked | 6 | lock_o high, loop runs, bucket of bad words | bucket reaches 512, to StRelock | none, it is the working state |
| StFail | 7 | code held, no votes, no frequency term | pause over, to StIdle | 2048 words |
| StForce | 8 | loop held, code walks to FORCE_CODE | force cleared, to StIdle | none, it is commanded |
| StRelock | 9 | loop runs with the old setting | lock rule, to StLocked | 1024 words, to StIdle |

A restart (CONTROL bit 0) goes to StIdle from any state, and force code (bit 4) to StForce. The waiting states (StIdle, StFail, StForce) clear the scan offset and load the phase from the code on entry, so the code stands still from their first word, except that StForce walks it to FORCE_CODE one step a word.

A code is good in the scan when all of its judged words are good. The first 8 words of each code are skipped, because the new code reaches the word register 3 words later and a PRBS31 checker needs 2 more to seed. The margin of a setting is the longest circular run of good codes, and its middle is the start of the run plus half its length. The larger margin wins and a tie goes to short. A winner below 4 codes goes to StFail. With CONTROL bit 2 the sequencer uses the forced setting only, and skips the retry and the second scan.

Lock is declared from StTrack or StRelock after 256 words in a row that are ok and clean, with both vote signs among those 256 words. In PRBS mode a word is ok when the checker calls it good. With CONTROL bit 6 (user data) the far end sends traffic the checker cannot judge, and a word is ok when it has at least two transitions. Entering StLocked clears ERRORS and the watchdog.

In StLocked a leaky bucket counts bad words. A bad word adds 16 and any other word takes 1 out, down to 0, and lock drops when the bucket reaches 512. In PRBS mode a word is bad when it is not good or not clean, and in user data mode when it is not clean or has fewer than two transitions. A dead channel drops lock after 32 words. From the bucket's mean rise, random bit errors at a rate of 3 % (about 39 % bad words) drop it after about 95 words and at 1e-2 (15 % bad words) after about 330, while one bad word in 256 never drops it.

After a loss of lock StRelock runs the loop with the old setting for up to 1024 words. Lock returns on the lock rule, and otherwise the sequencer retrains from StIdle. That is not a failed training, so fail_o stays as it was.

A training is StAcquire to StTrack. A watchdog of 16384 words counts only there, restarts at StIdle and is cleared at lock, so a link that drops and regains lock any number of times never fails. A training that times out anywhere (acquisition in both settings, walk, track, the watchdog, or a margin below 4 codes) enters StFail. fail_o rises on entering StFail and falls when lock is declared or at reset, and a restart leaves it alone. StFail holds the code for 2048 words and then trains again from StIdle, for as long as no training locks. A dead channel therefore fails after the two acquisition time-outs, 2048 words (16.4 us), and then retries after every pause.

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x0 | STATUS | read | 3:0 state code, 4 lock, 5 fail, 6 setting (1 long), 7 checker in sync, 13:8 code, 15:14 read 0 |
| 0x1 | MARGINS | read | 6:0 long margin in codes, 14:8 short margin in codes, others 0 |
| 0x2 | ERRORS | read, a write clears | bit errors counted in sync, saturating, also cleared on entering StIdle and StLocked |
| 0x3 | CONTROL | read and write | 0 restart (reads 0), 1 PRBS31 (0 PRBS7), 2 force setting, 3 forced setting (1 long), 4 force code, 5 generator on word_o, 6 user data |
| 0x4 | FORCE_CODE | read and write | 5:0 forced code |
| 0x5 | FREQUENCY | read | f, signed, LSB 2^-14 codes a word |
| 0x6 to 0xF | | read | zero |

A write to CONTROL with bit 0 set is a restart and leaves bits 6:1 as they were, so the pattern and the other controls are written first with bit 0 clear. Writes to STATUS, MARGINS, FREQUENCY and 0x6 to 0xF change nothing.

## Testbench

The cocotb bench (verif/, cocotb 2.1.0 on Icarus 13) closes the loop around the model. Three coroutines wait on the DUT's outputs:

- The code monitor wakes whenever t_o, si_o or sq_o moves, waits for the end of that time step and decodes the settled lines. It fails on lines that are not t1 to tn high, and on a sign line that changes while its axis carries current: si may change only with all 16 t lines high on the ck250 edge before and on the edge of the change, and sq only with all of them low. The lines move only on ck250 edges, so the last settled value is always the one of the edge before, however many delta steps an edge takes.
- The setting monitor passes long_o to the lane's CTLE setting.
- The flag monitor keeps lock_o and fail_o, which the bench records once a cycle with the settled lines.

On every falling edge of ck250 the bench drives d_i and e_i with `lane.next_word(code)` from model/link.py, and checks that the code has not moved more than one step within two ck250 cycles. A case can put its own word in place of the lane's (a dead channel, stuck or random edges, flipped data bits) while the lane model runs on, so that a restored lane continues in time. For user data the bench hands the lane seeded random bits in place of its pattern. The bench writes CONTROL without the restart bit and then the restart bit alone, since a restart write changes no other bit.

Each case starts with reset and a directed impulse. From a cleared loop in StAcquire the bench drives 16 words of 16 transitions each, with 4 more early edges than late in the first 4 words, 4 more late in the next 8 and 4 more early in the last 4. A Python reference of the vote and the loop filter names the words that complete a step (0 to 1, 1 to 0, 0 to 63 and 63 to 0, so the code crosses a sign boundary both ways), and the bench takes the latency from the cycle that drove each such word's first half to the first cycle that shows the new code. The steps must match the reference in number and sign. The sequencer is then restarted for the case itself.

| Command | Does |
|---|---|
| `python3 verif/run.py cases` | the 33 cases in two groups side by side, ending with `failures = N` and `cases = N` |
| `python3 verif/run.py train --params P --channel C --out F` | training, registers and code trace as JSON |
| `python3 verif/run.py lock --params P --channel C --ppm X --bits N --out F` | bits, errors and slips after lock, histograms of the code |
| `python3 verif/run.py jtol --params P --channel C --hz F1,F2 --out F` | largest sinusoidal jitter inside the 1e-12 eye after lock, at each frequency |

Every command takes `--rtl DIR` (rtl/ by default) to simulate a copy of the RTL, and reads its files with the packages (*_pkg.sv) first. `cases` also takes `--case a,b` and `--groups N` (2 by default). Each group is a process of its own with its own build folder, the three long-channel training cases stay in one group because they share the training at 0 ppm, and the command fails if a group crashes or a case is missing from the merged results. The build folder is a fresh one under build/verif/ for each simulation, built with a 1 ns / 1 ps timescale.

`python3 -m pytest verif/test_reference.py` tests the reference code and the bench's measurements (decoder, sign-line rule, vote, loop filter, PRBS checker, latency matching, dither, bit checks, flag and state traces). tests/test_logic_monitor.py applies tests/faults/pi_sign_same_edge.patch to a copy of rtl/, which loads the sign lines with the steering lines at the word edge, and runs prbs7_generator with `--rtl`. The case must fail with the sign-line message and pass on rtl/ (5 s for both).

## Results

All figures below come from RTL on Icarus around the model, not from transistors, on tests/cases/model_tt.json, the parameters that `make model-cases` fitted from block runs at tt. The lane model ran with 1 mV rms noise and 3 ps rms random jitter. Margins are in codes (long/short).

- Run R is `python3 verif/run.py cases` on rtl/ with loss of lock, recovery, the lock rules, the new sign sequencing and the proportional path weighted by the count of early over late edges. The logic bench of the whole CI run at commit 702307a gave the same figures in every case (33 cases, 0 failures, 266 s of wall time in two groups). Run by hand, the bench took 2 min 33 s of wall time and 5 min 3 s of CPU time in two groups, and 4 min 50 s with `--groups 1`.
- Run H is the same bench on the RTL of commit b5501a5 (`--rtl` on a copy of its rtl/), with that RTL's loop filter (one vote a word, 4 votes a code) in the reference, so that its impulse is judged right. On that RTL a restart write also loads CONTROL, so the bench's restart clears PRBS31 and every PRBS31 training there fails. The PRBS31 cases were also run on it with the restart written together with the PRBS31 bit (H31 below).

| Case | Run R | Run H |
|---|---|---|
| reset_without_unknowns | pass, no X or Z on any output over 1218 ck250 cycles from reset, the last 512 words from the lane | pass |
| train_long_channel | pass, long, code 45, margins 27/6, 4096 bits with no error | pass |
| train_short_channel | pass, short, code 22, margins 26/28 | pass |
| train_long_plus_300ppm | pass, long, margin 26 (27 at 0 ppm) | pass |
| train_long_minus_300ppm | pass, long, margin 26 (27 at 0 ppm) | pass |
| lock_plus_300ppm | pass, 32768 bits, no error, slip or lock drop, dither 1.97 codes pp | pass, dither 3.14 |
| lock_minus_300ppm | pass, same, dither 1.94 codes pp | pass, dither 2.81 |
| dead_channel_zeros | pass, fail after 2051 words | pass |
| dead_channel_ones | pass, fail after 2051 words | pass |
| dead_channel_noise | pass, fail after 2051 words | pass |
| prbs31_errors_counted | pass, long, 24 injected, 24 counted by the RTL and the reference | fail, no lock (PRBS31 cleared by the restart) |
| prbs7_generator | pass, 512 bits equal to bench/prbs.py | pass |
| register_access | pass, 27 writes read back, forced code and setting | fail, CONTROL bit 6 not stored |
| relock_100_times | pass, 100 outages of 96 dead words, lock back after 261 words on average (262 at most), fail never rose | fail, fail rose in outage 33, 13690 words after the first lock |
| dead_channel_after_lock_returns | pass, 4000 dead words: lock dropped after 33, fail rose after 3109, locked with fail low 8178 words after the lane returned | fail, lock dropped after 66 words, fail rose after 1091 and never cleared |
| retrain_after_fail | pass, dead channel from reset: fail after 2051 words, StFail to StIdle to StAcquire twice, each pause 2049 words with the t lines still, fail kept through a restart | fail, StFail held for 8188 words with no retraining, and a restart cleared fail |
| walk_timeout_holds_code | pass, at_target forced low from the scan on: walk time-out after 65 words, no line change over the 2048-word pause, StAcquire after it | fail, the code moved 2043 times (2170 line changes) in the 2048 words |
| dead_edges_zeros_0ppm | pass, fail after 2051 words, lock never | fail, lock after 6999 words |
| dead_edges_zeros_plus300ppm | pass, same | fail, no lock, but fail only after 7774 words, past acquisition |
| dead_edges_ones_0ppm | pass, same | fail, lock after 6999 words |
| dead_edges_ones_plus300ppm | pass, same | fail, fail after 7774 words |
| dead_edges_square_0ppm | pass, same | fail, lock after 7076 words |
| dead_edges_square_plus300ppm | pass, same | fail, fail after 7775 words |
| dead_edges_random_0ppm | pass, same | fail, lock after 7675 words |
| dead_edges_random_plus300ppm | pass, same | fail, fail after 7758 words |
| data_stuck_live_edges | pass, fail after 2051 words, lock never | pass, fail after 2051 words |
| error_rate_drops_lock | pass, 3 % of data bits flipped: lock dropped after 100 words (45 bits flipped, 43 counted) | fail, lock held over 1000 words (492 flipped, 487 counted) |
| error_rate_drops_lock_prbs31 | pass, lock dropped after 100 words | fail, no lock; H31: lock held over 1000 words (492 flipped, 485 counted) |
| sparse_errors_hold_lock | pass, one flipped bit every 256 words over 4096 words: no lock drop, ERRORS 0 at lock and 16 after | fail, lock held and 16 counted, but ERRORS read 912 at lock |
| user_data_holds_lock | pass, 2048 words of random data with CONTROL bit 6 and the checker out of sync, lock held; a dead channel then dropped it after 34 words | fail, lock dropped 58 words into the random data |
| train_long_prbs31 | pass, long, margins 20/0, 4096 bits with no error, ERRORS 0 | fail, no lock; H31: locked, ERRORS read 597 after lock |
| lock_plus_300ppm_prbs31 | pass, 32768 bits with no error, slip or lock drop, ERRORS 0, dither 3.96 codes pp | fail, no lock; H31: dither 4.45 codes pp, ERRORS read 697 |
| registers_documented | pass, 0xFFFF written to every address after reset and after a training, every read as documented; ERRORS 0 after relock and after a restart (4 before each) | fail, 8 mismatches: a restart write loads CONTROL (reads 0x003e), bit 6 not stored, ERRORS 920 after relock and 36 after a restart |

Training to lock took about 7,000 words (at most 57 us) in every case that locks. The latency was 2.5 word clocks at most in every case of run R (a step falling across a quadrant boundary) and 3.0 in run H. The dither is the peak to peak of the code, one sample a word, about its straight-line trend. The PRBS31 error case checks the generator over 1024 bits as well, and does not require a setting, because on other parameters the long channel chose short on PRBS31.

The dead-edge cases give the lane's data with the edge bits replaced by 0, 1, a square wave of 8 ones and 8 zeros a word, or seeded random bits. They must fail in acquisition, within the two 1024-word time-outs, and never lock. The 4000-word outage of dead_channel_after_lock_returns is longer than the drop (32 words), the relock window (1024) and both acquisition time-outs (2048), so fail rises. Its limit after the lane returns is the pause (2048 words) plus the sum of the training's own time-outs (9792 words). The walk case forces the sequencer's at_target input low from the start of the scan with cocotb's Force, which Icarus honours on that port.

With the early and late counts exchanged in a copy of rtl/ (the fault of the faults check, moved to the registered counts), the bench reported `failures = 33`, every case stopping at its impulse because the t lines stepped against the reference. With the StLocked exit removed from a copy by hand, relock_100_times, dead_channel_after_lock_returns, error_rate_drops_lock, user_data_holds_lock and registers_documented failed (on the RTL with one vote a word and a slew of 0.5 code a word, before the count-weighted proportional path).

The lock and jitter commands run in the model bench at every corner, and their figures on the present RTL are in CDR gain and latency above and in doc/model.md.

## Not done

- lock_plus_300ppm_prbs31 passes the 4-code dither budget with 3.96 codes pp, so it has no room. With one vote a word and a slew of 0.5 code a word it read 6.04 codes, and on the RTL before the repair 4.45 (see the note on PRBS31 dither).
- An edge sampler that copies a neighbouring data bit stays clean and votes one way only. The lock rule's need for both vote signs covers it, but no case drives it.
