* Development values, replaced by make size.
.param comp_w1=8 comp_l1=3 comp_w3=4 comp_l3=4 comp_w5=4 comp_l5=4 comp_w6=4 comp_l6=2 comp_w7=2 comp_l7=4
.param bias_w_ibn=8
