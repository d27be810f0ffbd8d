* a few fingers as Magic extracts them
.subckt cell outp outn gip gin ibias vss
X0 outn gip iax1 vss sg13_lv_nmos ad=0.2p pd=1.38u as=0.3p ps=1.5u w=1u l=0.26u pre_layout=0
X1 iax1 gip outn vss sg13_lv_nmos ad=0.3p pd=1.5u as=0.2p ps=1.38u w=1u l=0.26u pre_layout=0
X2 outn gip iax1 vss sg13_lv_nmos ad=0.5p pd=1.38u as=0.3p ps=1.5u w=1u l=0.26u pre_layout=0
X3 outp gin iax1 vss sg13_lv_nmos ad=0.2p pd=1.38u as=0.3p ps=1.5u w=1u l=0.26u pre_layout=0
X4 tail1 ibias vss vss sg13_lv_nmos ad=0.6p pd=3u as=0.6p ps=3u w=4u l=1u pre_layout=0
XR1 outp outn vss rppd l=1.58u w=2u
C0 outp vss 1.5e-15
C1 outn vss 1.5e-15
.ends cell
