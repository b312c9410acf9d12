.. CPU-minutes of one run of .ci/run, written by turlix.ledger from build/ci/steps.tsv

======================  ================================  ===========  ============
step                    item                              CPU-minutes  wall minutes
======================  ================================  ===========  ============
make test                                                 2.27         1.93
make all                                                  0.72         0.72
make check-guard                                          0.29         0.29
make check-latchup                                        1.45         1.45
make check-wide-metal                                     0.11         0.11
make check-returns                                        1.24         1.24
make klayout-lvs                                          0.82         0.82
make check-lambda                                         0.01         0.01
make check-centroid                                       0.60         0.60
signoff run primitives                                    5.36         3.69
                        drc                               0.41
                        lvs and pex                       0.42
                        benches                           1.33
                        fault clean copies                1.71
                        fault hbt_pitch_cut               0.36
                        fault hbt_ring_open               0.28
                        fault hbt_unit_ties_cut           1.30
                        signoff's own work                -0.46
signoff run muldiv                                        77.78        43.09
                        drc                               0.87
                        lvs and pex                       0.69
                        benches                           53.79
                        fault clean copies                0.01
                        fault q1_double_emitter_lambda    0.59
                        fault q1_double_emitter_transfer  2.07
                        fault q3_cascode_short_supply     2.27
                        fault q3_cascode_short_vce        3.44
                        signoff's own work                14.04
make reference-table                                      0.00         0.00
all                                                       90.66        53.95
ceiling                                                   96.00
======================  ================================  ===========  ============

.. benches of signoff run primitives, CPU-minutes at each corner

=========  ====  ====  ===========  ==========  ===========  ==========  =======  ===========  ===========  ================
bench      runs  tt    ss_wcs_cold  ss_wcs_hot  ff_bcs_cold  ff_bcs_hot  samples  CPU-minutes  longest run  budget with 25 %
=========  ====  ====  ===========  ==========  ===========  ==========  =======  ===========  ===========  ================
exactness  1     0.01                                                             0.01         0.01         0.01
hbt_vbe    45    0.01  0.03         0.02        0.01         0.02        0.39     0.49         0.03         0.61
mirror_n   45    0.01  0.01         0.01        0.01         0.01        0.33     0.38         0.01         0.47
mirror_p   45    0.01  0.01         0.01        0.01         0.01        0.41     0.45         0.01         0.56
all        136                                                                    1.33                      1.66
=========  ====  ====  ===========  ==========  ===========  ==========  =======  ===========  ===========  ================

.. benches of signoff run muldiv, CPU-minutes at each corner

========  ====  ====  ===========  ==========  ===========  ==========  =======  ===========  ===========  ================
bench     runs  tt    ss_wcs_cold  ss_wcs_hot  ff_bcs_cold  ff_bcs_hot  samples  CPU-minutes  longest run  budget with 25 %
========  ====  ====  ===========  ==========  ===========  ==========  =======  ===========  ===========  ================
ac        5     0.22  0.28         0.29        0.24         0.15                 1.19         0.29         1.48
drift     5     0.40  0.41         0.43        0.35         0.34                 1.93         0.43         2.41
gradient  1     2.12                                                             2.12         2.12         2.66
isupply   5     0.20  0.31         0.18        0.17         0.17                 1.03         0.31         1.28
loopsign  5     1.18  1.34         1.11        1.07         0.95                 5.66         1.34         7.07
mid       40                                                            8.35     8.35         0.28         10.44
ripple    5     1.08  1.23         0.93        0.93         0.81                 4.99         1.23         6.24
settling  5     2.05  3.17         1.83        2.62         1.68                 11.35        3.17         14.18
startup   5     1.92  2.00         1.75        1.73         1.94                 9.34         2.00         11.67
supply    5     0.25  0.97         0.33        0.75         0.26                 2.56         0.97         3.20
transfer  5     0.25  0.76         0.22        0.59         0.16                 1.97         0.76         2.47
vce       5     0.61  1.19         0.63        0.48         0.40                 3.30         1.19         4.13
all       91                                                                     53.79                     67.24
========  ====  ====  ===========  ==========  ===========  ==========  =======  ===========  ===========  ================
