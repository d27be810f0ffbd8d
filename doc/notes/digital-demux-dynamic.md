# Dynamic demultiplexer and divider

demux4 and clkdiv4 are drawn from kit transistors (sg13_lv_nmos, sg13_lv_pmos) with dynamic storage, because the standard-cell versions held most of the transistor lane's devices and so most of its run time. demux4 has 78 transistors instead of 376 and clkdiv4 46 instead of 108, so the lane's four demux4 and one clkdiv4 now hold 358 MOS devices instead of 1,612.

Every storage node is refreshed at least once a word, so no node has to hold for more than about 3.5 ns. demux4 no longer has a reset: its state is flushed by the first word after clkdiv4 leaves reset, and the lane's comparison skips the first two words.

## demux4

- A local inverter makes ckn from ck. It drives every clocked gate of the cell.
- The shift register has four C2MOS flops (clocked inverter master and slave) that take din on ck falling, at the same point of the bit as the old flops on ckn. shift3 holds the earliest bit.
- The ld latch is a clocked inverter that is open while ck is high. loadb therefore only moves while ck is high, and hold_en = NOR(loadb, ck) is one clean pulse in the ck-low half of the load slot.
- The holding register has four transmission gates (hold_en, hold_enb) from shift3, shift2, shift1 and shift0 onto hold0 to hold3. The slaves drive the shift nodes during the whole time the gates are open.
- The output latches are clocked inverters that are open while ck250 is high, and each is followed by a driver sized like the kit inv_1 for the logic's inv_1 input and about 20 fF of wire.

The holding register takes the shift register's state between the ck falling edge that retimes ld and the next ck rising edge. The old latches took the same state in the ck-high half that followed, so the bits of a word and the word boundary are unchanged (hold0 is the earliest bit, as before). The gates close on ck rising, half a cycle before the shift register moves again, so the race of the old cell, in which the latches had to close on the same edge that moved the shift register, is gone.

| Node | Dynamic while | Longest hold |
|---|---|---|
| mid0 to mid3 (masters) | ck low | 0.5 ns |
| shift0 to shift3 (slaves) | ck high | 0.5 ns |
| loadb | ck low | 0.5 ns |
| hold0 to hold3 | outside the load slot | 3.5 ns |
| qb0 to qb3 | ck250 low | 2 ns |

The clock edges kick the shift nodes up to about 0.25 V past the rails while they float, and an off nMOS gate whose source sits below vss leaks. The transmission gates are therefore 0.3 um long, to keep that leak small against the 3.5 ns hold at 100 C.

## clkdiv4

The Johnson counter (count, s2) is two C2MOS flops on ck rising, with an asynchronous reset on count and dcount = NOR(s2, rst) held low in reset, so it leaves reset in the same state as before and ld rises at the same ck edge. ld = s2 AND NOT count comes from three gates after the flops. Only one input moves at each ck edge, so ld cannot glitch, and the gates place its edges about a quarter cycle after ck rises, between the ck-rising closing of the ckdb latches and the ck-falling closing of the ckd latches.

ck250 is dcount taken on ck falling, so it rises 1.5 ns after ld rises and is high for 2 ns with a 50 % duty cycle. It used to rise 3 ns after ld. The output latches are now open in the middle of the time in which hold0 to hold3 stand still, and the outputs still change just after ck250 rises and hold for 4 ns.

| Port of demux4 | Direction | Description |
|---|---|---|
| din | in | stream from cml2cmos |
| ck | in | 1 GHz input-stage clock (ckd or ckdb) |
| ld | in | load pulse from clkdiv4, one ck cycle a word |
| ck250 | in | word clock |
| q0 .. q3 | out | word, q0 earliest |
| vdd, vss | supply | |

## Timing

Runs of `signoff sim signoff/forcml.toml demux --corner <corner>`, schematic. The margins are edge to edge at vdd/2.

| Corner | order_errors | words | ld_setup_ps | ld_hold_ps | window_setup_ps | window_hold_ps | latch_setup_ps | latch_hold_ps | shift_hold_ps | q_first_ps | q_last_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 16 | 291 | 154 | 543 | 900 | 468 | 454 | 39 | 203 | 276 |
| ss | 0 | 16 | 203 | 218 | 545 | 867 | 457 | 428 | 50 | 293 | 404 |
| ff | 0 | 16 | 338 | 118 | 542 | 923 | 482 | 467 | 27 | 147 | 199 |

- ld_setup is the time by which an ld edge comes before the ck edge that closes each unit's ld latch, and ld_hold the time from the latch's previous clock edge to the ld edge.
- window_setup is the time from the last holding-register change of a word to the ck250 rise that opens the output latches, and window_hold the time from the ck250 fall that closes them to the next change.
- latch_setup and latch_hold are the time from the last shift-register edge to the fall of hold_en, and from that fall to the next shift-register edge.
- shift_hold is the C2MOS hold margin: a slave output may rise only after ck falls and fall only after ckn rises, which shut the nMOS and pMOS clock devices of the next master. It is the smallest lag over all stages.
- q_first and q_last are the earliest and latest output change after ck250 rises. The logic's constraints assume a change between 0.1 and 0.8 ns after that edge.

The bench now loads every output with an inv_1 and 20 fF, as the lane's logic inputs, and the lane carries the same 20 fF on d0 to d7 and e0 to e7.

## Hold time of the holding gates

latch_hold_ps counts from hold_en crossing vdd/2, but the pMOS of each gate only shuts when hold_enb rises one inverter later, so the gate's own hold time is positive. We found it by hand with a copy of the cell's NOR, inverter, four gates and the output latch's input as load, and an inverter of the slave's size driving the data node. The data edge was stepped in 10 ps from 150 ps after the hold_en fall towards it, and the hold time is the earliest data edge (at vdd/2, after the hold_en fall) for which the stored level 1.35 ns after the close stays within 5 % of vdd of the level with the latest data edge.

| Corner | latch_hold_ps | Gate hold time, data rising and falling | Hold margin |
|---|---|---|---|
| tt | 454 | 64 and 93 ps | 361 ps |
| ss | 428 | 61 and 76 ps | 352 ps |
| ff | 467 | 48 and 75 ps | 392 ps |

The margin is latch_hold_ps less the larger of the two hold times. A stored high settles 0.2 V above vdd at tt and ff, because hold_enb kicks it up as the pMOS shuts. The ld latch and the output latches were not characterised this way. Their smallest edge-to-edge margins in the table above are 118 ps (ld_hold at ff) and 542 ps (window_setup at ff).

The whole bench takes about 40 CPU seconds a corner, against 110 to 127 s with the standard cells.

## Design failures at ss

- The first version used minimum devices in the ld latch and the ld path. In the lane at ss, ld reached the latches of the two ckd cells only about 0.2 ns before ck fell, loadb stopped half way down, hold_en never opened fully, and those cells delivered constant words (42 errors in 144 bits), and the demux bench at ss lost 9 bits. The ld latch, the NOR and the ld path in clkdiv4 were widened, and the ckd cells' ld_setup at ss is now about 0.2 ns with loadb fully down before ck falls.
- The next lanes at ss lost 2 and then 5 bits in 144, every one a stored high on the ckd cells (and once on a ckdb cell). The waveforms showed minimum-size slaves charging their shift node and, through a minimum gate, a holding node in the 0.5 ns window. The holding node reached only 0.8 to 0.9 V and sank further after the gate closed. The slaves are now twice minimum and the gates 0.3 um wide as well as 0.3 um long. The lane at ss then gave no error and no edge error in 144 bits (the note on lane run time has the run).
