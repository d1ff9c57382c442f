Written by make loop-kick at commit f86c173, with the schematic core at tt.

Compensated reference:

    # ip/hostrim_bias.spice, kick into da at 100 ns, 55023 time points
    da_peak_mv = 1.8066
    da_settle_ns = 26.5
    da_growth = 2.827e-11
    vbh_peak_mv = 0.5321
    vbh_settle_ns = 29.4
    vbh_growth = 9.597e-12

The same reference without xmcap:

    # build/records/loop-kick/hostrim_bias_uncompensated.spice, kick into da at 100 ns, 55023 time points
    da_peak_mv = 83.9116
    # da is still above 1 % of its peak at the end of the run
    da_growth = 5.01
    vbh_peak_mv = 28.9779
    # vbh is still above 1 % of its peak at the end of the run
    vbh_growth = 5.157
