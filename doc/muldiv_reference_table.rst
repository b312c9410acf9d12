.. residual of muldiv against the reference model, written by turlix.reference from tt=build/signoff/muldiv/spec/transfer/tt/transfer.dat, ss_wcs_cold=build/signoff/muldiv/spec/transfer/ss_wcs_cold/transfer.dat, ss_wcs_hot=build/signoff/muldiv/spec/transfer/ss_wcs_hot/transfer.dat, ff_bcs_cold=build/signoff/muldiv/spec/transfer/ff_bcs_cold/transfer.dat, ff_bcs_hot=build/signoff/muldiv/spec/transfer/ff_bcs_hot/transfer.dat

=======  =======  =================  =========  ==================  =================  ==================  =================
Ix (µA)  Iy (µA)  reference Iz (µA)  tt (% FS)  ss_wcs_cold (% FS)  ss_wcs_hot (% FS)  ff_bcs_cold (% FS)  ff_bcs_hot (% FS)
=======  =======  =================  =========  ==================  =================  ==================  =================
1        1        0.1                +0.0002    +0.0001             +0.0044            +0.0003             +0.0059
1        2        0.2                -0.0000    -0.0002             +0.0038            +0.0001             +0.0057
1        5        0.5                -0.0005    -0.0007             +0.0023            -0.0003             +0.0051
1        10       1                  -0.0005    -0.0005             +0.0006            -0.0003             +0.0045
1        20       2                  +0.0021    +0.0042             +0.0002            +0.0022             +0.0046
2        1        0.2                +0.0000    -0.0002             +0.0039            +0.0001             +0.0058
2        2        0.4                -0.0004    -0.0007             +0.0030            -0.0002             +0.0054
2        5        1                  -0.0011    -0.0015             +0.0011            -0.0008             +0.0043
2        10       2                  -0.0010    -0.0010             -0.0004            -0.0006             +0.0032
2        20       4                  +0.0038    +0.0075             +0.0015            +0.0039             +0.0042
5        1        0.5                -0.0002    -0.0005             +0.0027            -0.0001             +0.0055
5        2        1                  -0.0007    -0.0013             +0.0016            -0.0005             +0.0048
5        5        2.5                -0.0017    -0.0026             -0.0003            -0.0013             +0.0028
5        10       5                  -0.0013    -0.0017             -0.0011            -0.0009             +0.0019
5        20       10                 +0.0066    +0.0116             +0.0044            +0.0066             +0.0054
10       1        1                  +0.0004    +0.0002             +0.0019            +0.0004             +0.0057
10       2        2                  +0.0004    +0.0001             +0.0014            +0.0004             +0.0050
10       5        5                  +0.0003    -0.0003             +0.0010            +0.0005             +0.0040
10       10       10                 +0.0003    -0.0011             +0.0006            +0.0006             +0.0042
10       20       20                 +0.0001    -0.0029             -0.0003            +0.0009             +0.0046
20       1        2                  +0.0047    +0.0063             +0.0038            +0.0042             +0.0081
20       2        4                  +0.0083    +0.0111             +0.0073            +0.0075             +0.0100
20       5        10                 +0.0143    +0.0181             +0.0143            +0.0130             +0.0152
20       10       20                 +0.0088    +0.0046             +0.0108            +0.0084             +0.0155
20       20       40                 -0.0571    -0.1155             -0.0505            -0.0510             -0.0161
worst                                0.0571     0.1155              0.0505             0.0510              0.0161
=======  =======  =================  =========  ==================  =================  ==================  =================
