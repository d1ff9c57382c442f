Written by make loop-kick at commit 25ae77a, with the schematic core at tt.

Compensated reference:

    # ip/hostrim_bias.spice, kick into da at 100 ns, 55023 time points
    da_peak_mv = 1.7778
    da_settle_ns = 34.6
    da_growth = 5.627e-08
    vbh_peak_mv = 0.6267
    vbh_settle_ns = 51.4
    vbh_growth = 1.596e-07

The same reference without xmcap:

    # build/records/loop-kick/hostrim_bias_uncompensated.spice, kick into da at 100 ns, 55023 time points
    da_peak_mv = 10.4109
    da_settle_ns = 122.2
    da_growth = 9.609e-09
    vbh_peak_mv = 3.3449
    vbh_settle_ns = 130.1
    vbh_growth = 9.559e-12
