# Edge bits across the word boundary

The post script first paired edge sample e4 with d4 and d1, as if every edge demultiplexer followed its data partner. The demultiplexer bench showed that E1, which samples on the falling edge of the edge clock, is captured a quarter cycle ahead of D0 in the same word, so e4 lies between the previous word's d7 and this word's d0.

The post script now lists the edge bit ahead of each data bit (e4, e0, e5, e1, e6, e2, e7, e3) and drops the first one, so each edge is compared with the two data bits around it, across the word boundary too. A test flips an e4 between equal bits and expects one edge error. The first lane run with this order gave edge_errors = 0 over 152 bits.
