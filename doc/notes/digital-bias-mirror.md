# Bias mirror error across corners

The first bias cell copied iref into the pMOS reference with two unit devices (w=2u l=0.5u) and used w=8u l=1u pMOS mirrors. Loaded by the right number of unit diodes, the lines came out 3% high at tt, 2% low at ss and 10% high at ff (hand runs of the bias cell alone, schematic).

The cause is the drain voltage of the nMOS copy (M2), which sits at the pMOS gate. At ff and -20 C the iref diode runs at 0.44 V near weak inversion while M2 sees 0.67 V, and the short device gains 8% from DIBL. At ss the pMOS gate falls to about 0.42 V and the error changes sign.

We made M1 and M2 w=4u l=2u and the pMOS devices w=48u l=4u (0.2 V Vdsat, higher output resistance). The lines are now within -4% (ss) to +3% (ff) of their targets. A cascoded reference would do better but leaves too little headroom over a 0.45 to 0.51 V line at 1.14 V.
