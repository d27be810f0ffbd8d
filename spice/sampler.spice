.subckt sampler dp dn ckp ckn qp qn ibias vdd vss
* master clock pins swapped: it tracks while ckn > ckp and holds from the rising edge
xmaster dp dn ckn ckp masterp mastern ibias vdd vss cml_latch
xslave masterp mastern ckp ckn qp qn ibias vdd vss cml_latch
.ends
