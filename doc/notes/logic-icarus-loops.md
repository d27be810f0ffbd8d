# Icarus run time of rx_logic

The first rx_logic counted votes and checker errors with a procedural loop over the 16 bits of a word, and stepped the PRBS registers one bit at a time in a function called from continuous assignments. A 50,000-cycle Icarus run of rx_logic with random words on d_i and e_i, run by hand outside cocotb, took 19.3 CPU seconds, about 390 us a ck250 cycle. Replacing one module at a time with tied-off outputs put about 12.5 s of it in rx_prbs and 6.8 s in rx_cdr.

Icarus interprets each pass of such a loop, with a variable bit select, as separate instructions. A 16-bit count in a loop cost about 40 us an evaluation in a small test of its own, against about 4 us for the same count written as masked vector additions. Generate loops that assign single bits of one shared vector were no better, because every bit assignment wakes every reader of that vector.

We now keep the PRBS history and state in time order (oldest bit in bit 0), so the self-synchronous prediction and the PRBS31 step are one vector XOR each and PRBS7 takes three chunks. Bit counts are masked additions. The same Icarus run now takes 4.3 CPU seconds (about 87 us a cycle), and the cases pass as before. The cocotb cases with the lane model in the loop cost about 0.8 ms a cycle, most of it in the model's per-word call.
