# Receiver logic (rx_logic)

rx_logic takes the lane's 8 data and 8 edge bits every ck250 cycle, pairs two cycles into a 16-bit word at 125 MHz, checks it against PRBS7 or PRBS31, and closes a bang-bang CDR loop through the interpolator code. A sequencer trains the CTLE setting by horizontal margin and declares lock. The RTL is in rtl/, one module a file, and lints clean with `verilator --lint-only -Wall --top-module rx_logic -Irtl rtl/*.sv`.

| Module | Contents |
|---|---|
| rx_clocking | reset synchroniser, word enable and word_clk_o |
| rx_gearbox | last 1:2 stage, data and edge bits in time order |
| rx_prbs | PRBS7 and PRBS31 checker and generator |
| rx_cdr | Alexander vote, accumulator, integral path, frequency measurement |
| rx_pi_drive | code register, decoder, steering and sign lines |
| rx_sequencer | bring-up state machine and margin scan |
| rx_regs | register block |

## Clocking and reset

Every flop runs on ck250_i. The word logic is enabled on every other edge by a toggle flop, so the design has one clock for synthesis and simulation. word_clk_o comes from its own flop and rises at the edges where the word logic updates. rst_ni resets every flop asynchronously, and its release passes two synchroniser flops first.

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
| fail_o | out | 1 | training failed |

The bus is sampled on the ck250 edges at which word_clk_o rises. A write takes effect there, and a read loads reg_rdata_o there. The side effects of a write (restart, clearing the error count) act one word clock later.

## Data path

The gearbox puts each ck250 word in time order (d0 d4 d1 d5 d2 d6 d3 d7) and the edge bit ahead of each data bit (e4 e0 e5 e1 e6 e2 e7 e3), then joins two ck250 words into one word with bit 0 earliest. Edge bit k of a word lies between data bits k-1 and k, and edge 0 pairs with the last data bit of the previous word.

The checker seeds itself. Out of sync it predicts each bit from the bits received before it, and it enters sync after a word with no error. In sync it runs its own register and counts every bit that differs, so an injected error is counted once. A word with 4 or more errors drops sync. A word is good when the checker is in sync, its register is nonzero, the word has at least two transitions and no error. An input stuck at 0 syncs with a zero register, and one stuck at 1 never syncs, so neither gives a good word.

The generator runs from reset with a register of ones. CONTROL bit 5 puts it on word_o in place of the received data.

## CDR loop

Each word gives one vote v, the sign of the early count minus the late count over its 16 edge samples. An edge equal to the data bit before it is early (the code should rise), and one equal to the bit after it is late. The accumulator a and the frequency f are kept in votes with 12 fractional bits (LSB 2^-12 votes):

- s = a + f + v 2^12
- a step of +1 when s >= 4 x 2^12, of -1 when s <= -4 x 2^12, and then a = s minus 4 x 2^12 times the step
- f = f + 8 v, limited to ±8191 (integral gain 2^-9 votes a word per vote)

One code is 4 votes, so f advances the code by f/4 codes a word. One LSB of f is 2^-14 codes a word, or 0.119 ppm of frequency offset. The limit of ±8191 is about ±980 ppm. At most one step comes out per word, and a frozen loop (StScan, StWalk) takes no votes while f still turns the code.

The integral path wanders by a few ppm in lock (after lock the cases below read it 0.7 to 8 ppm away from the transmitter's offset), and a scan frozen for 2048 words would drift by about one code for each ppm. The frequency for the scan is therefore measured from the phase. P counts the loop's steps from the start of StLearn, and at the end

f = (sum of P over words 2048 to 2559 minus sum of P over words 0 to 511) / 64,

which is the mean code change over 2048 words in the same units. The frozen scan turns the code with this f.

## Interpolator controls

The code register follows its target (the tracked phase plus the scan offset, or the forced code) one step a word, in the shorter direction. In tracking it moves with the loop's step in the same word. Code c is decoded as quadrant q = c / 16 and position j = c mod 16. Lines t1 to tn are high with n = j in quadrants 0 and 2 and n = 16 - j in quadrants 1 and 3, si is high in quadrants 1 and 2, and sq in quadrants 2 and 3. The 16 steering lines are a named generate block.

A sign line changes only while its axis carries no current (all 16 units on Q for si, none for sq). When the code falls across a quadrant boundary the sign line moves one ck250 edge before the steering lines, and when it rises one edge after. The steering lines move only on word edges, so two steps are always at least one word clock apart.

## Latency

| ck250 edge | Event |
|---|---|
| n - 1 | first half of a word driven on d_i, e_i |
| n | first half captured |
| n + 1 | second half captured, word register loaded |
| n + 3 | vote, accumulator and step, code register |
| n + 5 | steering lines (a sign line one edge earlier or later) |

From the first half of the word whose vote completes a step to the change on the t lines is 6 ck250 cycles, 3 word clocks, against the limit of 4. The testbench measures it in every case.

## Bring-up sequencer

| State | Code | Action | Leaves when | Time-out |
|---|---|---|---|---|
| StIdle | 0 | clears the loop and the results, loads the phase from the code | next word | 1 word |
| StAcquire | 1 | loop runs, long setting first | 64 good words in a row | 1024 words: long retries in short, short goes to StFail |
| StLearn | 2 | loop runs, frequency measured | 2560 words, f loaded | fixed length |
| StScan | 3 | votes frozen, offset 0 to 63, 32 words a code, words 8 to 31 judged | 64 codes, then the other setting, then StWalk | fixed, 2048 words a setting |
| StWalk | 4 | picks the setting, walks to the middle of its run | code at the target, offset folded into the phase | 64 words, StFail |
| StTrack | 5 | loop runs | 256 good words in a row | 1024 words, StFail |
| StLocked | 6 | lock_o high, loop runs | 64 words in a row not good, back to StTrack | none, it is the working state |
| StFail | 7 | fail_o high, code held | restart | none, it waits for a restart |
| StForce | 8 | loop held, code walks to FORCE_CODE | force cleared, to StIdle | none, it is commanded |

A code is good in the scan when all of its judged words are good. The first 8 words of each code are skipped, because the new code reaches the word register 3 words later and a PRBS31 checker needs 2 more to seed. The margin of a setting is the longest circular run of good codes, and its middle is the start of the run plus half its length. The larger margin wins and a tie goes to short. A winner below 4 codes goes to StFail. A training watchdog of 16384 words over StAcquire to StTrack also ends in StFail, so no retry path can loop. With CONTROL bit 2 the sequencer uses the forced setting only, and skips the retry and the second scan.

A dead channel never gives a good word, so it fails after the two acquisition time-outs, 2048 words (16.4 us).

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x0 | STATUS | read | 3:0 state code, 4 lock, 5 fail, 6 setting (1 long), 7 checker in sync, 13:8 code |
| 0x1 | MARGINS | read | 6:0 long margin in codes, 14:8 short margin in codes |
| 0x2 | ERRORS | read, a write clears | bit errors counted in sync, saturating |
| 0x3 | CONTROL | read and write | 0 restart (write 1, reads 0), 1 PRBS31 (0 PRBS7), 2 force setting, 3 forced setting (1 long), 4 force code, 5 generator on word_o |
| 0x4 | FORCE_CODE | read and write | 5:0 forced code |
| 0x5 | FREQUENCY | read | f, signed, 12 fractional bits of votes a word |
| 0x6 to 0xF | | read | zero |

## Testbench

The cocotb bench (verif/, cocotb 2.1.0 on Icarus 13) closes the loop around the model. Two coroutines wait on the DUT's outputs. One decodes the code whenever t_o, si_o or sq_o moves, and fails on lines that are not t1 to tn high. The other sets the lane's CTLE setting whenever long_o moves. On every falling edge of ck250 the bench drives d_i and e_i with `lane.next_word(code)` from model/link.py, and checks that the code has not moved more than one step within two ck250 cycles.

Each case starts with reset and a directed impulse. From a cleared loop in StAcquire the bench drives 24 words whose transitions all vote one way (6 early, 12 late, 6 early). A Python reference of the vote and the loop filter names the words that complete a step (four steps, two of them across a sign boundary), and the bench takes the latency from the cycle that drove each such word's first half to the first cycle that shows the new code. The steps must match the reference in number and sign. The sequencer is then restarted for the case itself.

| Command | Does |
|---|---|
| `python3 verif/run.py cases` | the 13 cases, ending with `failures = N` and `cases = N` |
| `python3 verif/run.py train --params P --channel C --out F` | training, registers and code trace as JSON |
| `python3 verif/run.py lock --params P --channel C --ppm X --bits N --out F` | bits, errors and slips after lock, histograms of the code |
| `python3 verif/run.py jtol --params P --channel C --hz F --out F` | largest sinusoidal jitter with no error after lock |

The build folder is a fresh one under build/verif/ for each run, built with a 1 ns / 1 ps timescale. `python3 -m pytest verif/test_reference.py` tests the reference code and the bench's measurements (decoder, vote, loop filter, PRBS checker, latency matching, dither and bit checks).

## Results

All figures below come from RTL on Icarus around the model, not from transistors. The lane model ran with 1 mV rms noise and 3 ps rms random jitter. Margins are in codes (long/short).

- Run C is the logic bench of the last whole CI run (`python3 verif/run.py cases` through signoff), on tests/cases/model_tt.json, the parameters that `make model-cases` fitted from block runs at tt on the resized clock path (schematic netlists).
- Run S used parameters fitted by the model package from its own synthetic block results (the folder written by tests/test_model_blocks.py), on the same RTL, before run C. It took 92 CPU seconds.

| Case | Run C | Run S |
|---|---|---|
| reset_without_unknowns | pass, no X or Z on any output over 1232 ck250 cycles from reset, the last 512 words from the lane | pass, same |
| train_long_channel | pass, long, code 44, margins 27/5 | pass, long, margins 31/27, 4096 bits with no error |
| train_short_channel | pass, short, code 22, margins 26/28 | pass, short, margins 31/31 (tie to short) |
| train_long_plus_300ppm | pass, long, margin 27 (27 at 0 ppm) | pass, long, margin 31 (31 at 0 ppm) |
| train_long_minus_300ppm | pass, long, margin 26 (27 at 0 ppm) | pass, long, margin 30 (31 at 0 ppm) |
| lock_plus_300ppm | pass, 32768 bits, no error, slip or lock drop, dither 3.1 codes pp | pass, same, dither 3.4 codes pp |
| lock_minus_300ppm | pass, 32768 bits, no error, slip or lock drop, dither 2.8 codes pp | pass, same, dither 3.0 codes pp |
| dead_channel_zeros | pass, fail after 2051 words | pass, fail after 2051 words |
| dead_channel_ones | pass, fail after 2051 words | pass, fail after 2051 words |
| dead_channel_noise | pass, fail after 2051 words | pass, fail after 2051 words |
| prbs31_errors_counted | pass, long, 24 injected, 24 counted by the RTL and the reference | pass, short (margins 22/27), 24 injected, 24 counted |
| prbs7_generator | pass, 512 bits equal to bench/prbs.py | pass, same |
| register_access | pass, 27 writes read back, forced code and setting | pass, same |

Training to lock took about 7,000 words (at most 57 us) in every case that locks. The latency was 3.0 word clocks in every case of both runs. The dither is the peak to peak of the code, one sample a word, about its straight-line trend. The PRBS31 case checks the generator over 1024 bits as well, and does not require a setting, because on run S the long channel chose short on PRBS31.

With tests/faults/cdr_vote_swap.patch applied to a copy of rtl/, the same command reported `failures = 13`, on the parameters of run S by hand and in the faults check of the CI run, every case stopping at its impulse because the t lines stepped against the reference.

Two runs of the other commands on the parameters of run S:

| Command | Figures |
|---|---|
| `lock --channel long --ppm 300 --bits 100000` | long setting, 100000 bits, no bit error, slip, checker error or lock drop, dither 3.4 codes pp, 37 CPU seconds |
| `jtol --channel long --hz 2e6` | 0.8 UIpp passes, 0.85 UIpp fails (no lock), 82 CPU seconds |

The jitter search doubles from 0.1 UIpp and then bisects four times. The lane carries the jitter from reset on, through training and the 1024 held words, so a failure to train counts as a failure. The trials from 0.85 UIpp up failed in training, which makes 0.8 UIpp a lower bound for a loop that locks before the jitter starts. Both commands ran before the model's last speed-up, so they would now cost less.

## Not done

- No timing run has been made. Yosys (read_slang, then `synth -flatten` to generic cells, by hand) reads the RTL and gives 467 flops and about 2,750 gates with no latch. The longest path is expected to be the vote, the accumulator and the code register within one 8 ns word clock.
