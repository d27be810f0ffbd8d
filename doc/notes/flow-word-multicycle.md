# Word logic timed in one ck250 period

## Failure

The first SDC of the flow timed every register path of rx_logic in one 4 ns period. At the floorplan the worst setup slack was -2.75 ns at the slow corner with the 5 % derate. The worst path ran from the gearbox's word register through the Alexander vote, the accumulator sum and the step decision into the step counter of rx_cdr, 6.56 ns of about 30 cells, after Yosys and ABC had mapped it for 4 ns. Resizing and buffering do not recover a factor of 1.6.

## Cause

The word logic loads only at the ck250 edges where the word enable is high, every other edge, so those paths have two periods. The timer cannot see that from one clock and an enable.

## Fix

- The SDC puts a multicycle path of 2 for setup and 1 for hold between the registers of the word logic. The gearbox's first half, the steering and sign lines and the clocking registers load at every edge and stay single cycle.
- The registers are named by the netlist names that Yosys gives them. The SDC stops unless every name matches a register and the two lists together hold every register of the design (429 word and 38 edge registers).
- flow/word_enable.py elaborates the RTL with Yosys and checks that every register outside the edge list takes its next value from a mux that holds the register while u_clocking.phase_q is low, and that phase_q toggles at every edge (430 register bits in the RTL, one fewer after synthesis). flow/run.sh runs it before the flow.

The worst word path then had 1.25 ns of slack at the floorplan.
