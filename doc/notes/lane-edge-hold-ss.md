# Edge errors at ss from a leaking slave latch

The first lane bench at ss (signoff sim, schematic, trained code 19) compared 136 bits with no data error but gave 7 edge errors, while prbs_tt at ss at code 16 had given none. The wrong edge bits came from both edge samplers, and each took the value of a neighbouring bit at a transition.

The data clock at the sampler pins was 299 to 386 mVpp at ss. At that swing the clock switch of the slave latch did not steer its whole tail to the cross-coupled pair, so the slave kept following its master while it should hold, and the block runs at ss saw D0's output move toward its next value up to 163 ps before its own clock crossing. The edge demultiplexers sample their streams three quarters of a cycle after the edge sampler's clock, late in that hold phase, so they caught the leak. The data demultiplexers sample half a cycle after and did not.

Stronger sampler drivers alone (two or three clk_buf in parallel) raised the swing by about 12 % and left 1 to 8 edge errors, depending on the trained code (doc/attempts/edge_errors_ss.md). The clock path resized for matching gives 629 mVpp at ss, the slaves hold (clock-to-output 86 to 94 ps at every code in the block runs at ss), and the lane at ss has no edge error.
