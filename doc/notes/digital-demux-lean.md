# Lean demultiplexer and the holding-latch hold race

The flop-based demux4 held 492 transistors: thirteen dfrbp_1 flops and four mux2_1 that recirculated the holding register on every ckn edge. Four of them made up about two thirds of the transistor lane's devices and most of its run time.

We replaced the holding flops and their muxes with four dlhrq_1 latches and used dfrbpq_1 (no Q_N) for the remaining nine flops, which brings the cell to 376 transistors. The latches are transparent while hold_en = load AND ck is high. load comes from the retiming flop on ckn and only moves while ck is low, so hold_en is one clean pulse in the ck-high half of the load slot, and the latches close at the same ck falling edge at which the old holding flops loaded. The latches take the same four bits, so the bit order is unchanged.

## Hold race

On the closing ck edge the latches shut through the and2 (and the latch's own gate inverters), while the shift register moves through the ckn inverter and the dfrbpq clock-to-Q path. The and2 path is shorter, so the standard cells hold without an added delay cell.

The bench prints latch_hold_ps, the time from the hold_en fall to the first shift-register edge. The latch's own hold time was found by hand with dlhq_1 behind and2_1 (four latch loads and 5 fF, D edges from inv_1), stepping D in 10 ps steps. A falling D is the worse case: the latch still keeps its old value when D moves about 11 ps (tt), 19 ps (ss) and 11 ps (ff) before hold_en crosses vdd/2. These offsets are added to latch_hold_ps to give the margin below.

| Corner | latch_hold_ps | Latch hold time | Hold margin |
|---|---|---|---|
| tt | 118 | -11 ps | 129 ps |
| ss | 169 | -19 ps | 188 ps |
| ff | 87 | -11 ps | 98 ps |

## Bench figures

Runs of `signoff sim signoff/forcml.toml demux --corner <corner>`, schematic:

| Corner | order_errors | ld_setup_ps | ld_hold_ps | window_setup_ps | window_hold_ps | latch_hold_ps |
|---|---|---|---|---|---|---|
| tt | 0 | 276 | 191 | 1534 | 1962 | 118 |
| ss | 0 | 191 | 260 | 1538 | 1954 | 169 |
| ff | 0 | 337 | 141 | 1512 | 1965 | 87 |

The holding register now changes when hold_en opens, half a ck cycle earlier than the old flops did, so window_setup grew by about 0.5 ns and window_hold shrank by the same amount (1049 and 2424 ps at tt before). The bench's search windows for the holding-register edges were widened to take the earlier edge.

## Notes

- The kit has no xschem symbol for dfrbpq_1. The schematic draws dfrbp_1 and overrides the instance's netlist format, so Q_N is simply absent from the netlist.
- A first version used dlhq_1, which has no reset, so the holding latches passed their power-up state to the output register at the first ck250 edges. The cell now uses dlhrq_1 (20 transistors, 8 more a cell), reset by rst_n like the flops. The latch hold times above were measured on dlhq_1, and the bench figures in the second table are with dlhrq_1.

## Replacement

The standard-cell demux4 described here has since been replaced by a dynamic cell of 78 transistors, with a divider that moves ck250 half a word earlier. Its design, timing and hold figures are in the note on the dynamic demultiplexer, and the figures above belong to the old cell.
