.. CPU-minutes of one run of .ci/run, written by turlix.ledger from build/ci/steps.tsv

======================  ================================  ===========  ============
step                    item                              CPU-minutes  wall minutes
======================  ================================  ===========  ============
make test                                                 1.89         1.48
make all                                                  0.24         0.24
make check-guard                                          0.03         0.03
make check-latchup                                        0.15         0.14
make check-wide-metal                                     0.02         0.02
make check-returns                                        0.02         0.02
make klayout-lvs                                          0.32         0.32
make check-lambda                                         0.00         0.00
make check-centroid                                       0.01         0.01
make gradient-inputs                                      0.39         0.39
signoff run primitives                                    2.20         1.20
                        drc                               0.30
                        lvs and pex                       0.36
                        benches                           0.99
                        fault clean copies                0.19
                        fault hbt_pitch_cut               0.38
                        fault hbt_ring_open               0.05
                        fault hbt_unit_ties_cut           0.33
                        signoff's own work                -0.40
signoff run muldiv                                        64.83        32.84
                        drc                               0.98
                        lvs and pex                       1.13
                        benches                           53.56
                        fault clean copies                0.01
                        fault q1_double_emitter_lambda    0.22
                        fault q1_double_emitter_transfer  1.73
                        fault q3_cascode_short_supply     2.69
                        fault q3_cascode_short_vce        4.98
                        signoff's own work                -0.47
make reference-table                                      0.00         0.00
all                                                       70.11        36.70
ceiling                                                   96.00
======================  ================================  ===========  ============

.. benches of signoff run primitives, CPU-minutes at each corner

========  ====  ====  ===========  ==========  ===========  ==========  =======  ===========  ===========  ================
bench     runs  tt    ss_wcs_cold  ss_wcs_hot  ff_bcs_cold  ff_bcs_hot  samples  CPU-minutes  longest run  budget with 25 %
========  ====  ====  ===========  ==========  ===========  ==========  =======  ===========  ===========  ================
hbt_vbe   45    0.01  0.01         0.02        0.02         0.01        0.28     0.36         0.02         0.45
mirror_n  45    0.01  0.01         0.01        0.01         0.01        0.27     0.30         0.01         0.38
mirror_p  45    0.01  0.01         0.01        0.01         0.01        0.29     0.33         0.01         0.41
all       135                                                                    0.99                      1.24
========  ====  ====  ===========  ==========  ===========  ==========  =======  ===========  ===========  ================

.. benches of signoff run muldiv, CPU-minutes at each corner

=========  ====  ====  ===========  ==========  ===========  ==========  =======  ===========  ===========  ================
bench      runs  tt    ss_wcs_cold  ss_wcs_hot  ff_bcs_cold  ff_bcs_hot  samples  CPU-minutes  longest run  budget with 25 %
=========  ====  ====  ===========  ==========  ===========  ==========  =======  ===========  ===========  ================
ac         5     0.16  0.15         0.15        0.11         0.17                 0.74         0.17         0.92
drift      5     0.31  0.30         0.29        0.22         0.28                 1.40         0.31         1.75
exactness  1     0.41                                                             0.41         0.41         0.51
gradient   1     0.96                                                             0.96         0.96         1.20
isupply    5     0.11  0.15         0.15        0.11         0.13                 0.66         0.15         0.83
loopsign   5     1.91  1.96         1.90        1.57         1.97                 9.32         1.97         11.65
mid        40                                                            5.29     5.29         0.17         6.62
ripple     5     1.08  1.11         1.11        1.06         1.10                 5.47         1.11         6.84
settling   5     3.04  3.46         3.27        2.72         3.43                 15.91        3.46         19.89
startup    5     1.41  1.47         1.44        1.47         1.44                 7.23         1.47         9.04
supply     5     0.20  0.57         0.18        0.52         0.18                 1.66         0.57         2.07
transfer   5     0.21  0.52         0.18        0.42         0.19                 1.51         0.52         1.89
vce        5     0.46  0.77         0.48        0.80         0.49                 3.00         0.80         3.75
all        92                                                                     53.56                     66.96
=========  ====  ====  ===========  ==========  ===========  ==========  =======  ===========  ===========  ================
