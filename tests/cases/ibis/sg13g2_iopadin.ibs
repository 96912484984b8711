[IBIS Ver]       5.0
[Comment Char]   |_char
[File Name]      sg13g2_iopadin.ibs
[File Rev]       1.0
[Source]         knage ibis, ngspice runs of the ihp-sg13g2 sg13g2_io netlist
[Notes]
  Written by knage ibis from ngspice runs of the sg13g2_io SPICE netlist of sg13g2_IOPadIn in the ihp-sg13g2 PDK. Do
  not edit; run knage ibis --cells sg13g2_IOPadIn again.

  Columns: typ is the typ corner (mos_tt, res_typ, dio_tt, vdd 1.2 V, iovdd 3.3 V, 25 C); min is the slow corner
  (mos_ss, res_wcs, dio_ss, vdd 1.08 V, iovdd 3 V, 125 C); max is the fast corner (mos_ff, res_bcs, dio_ff, vdd 1.32
  V, iovdd 3.6 V, -40 C).

  The PDK ships no package data, so [Package] is zero. Put the board's package there.

  C_comp is the small-signal capacitance at the pad at 10 MHz, averaged over pad levels from 0 to Vcc . Its min and
  max columns come from the slow and fast corners like every other column, so min is not the lowest figure.

  Both clamp tables span -Vcc to 2 Vcc of the highest column. GND Clamp is the current into the pad with the driver
  off up to the column's Vcc and holds its Vcc value above; POWER Clamp is the rest, zero below Vcc. So the two add up
  to the driver-off current on every row from -Vcc to 2 Vcc of each column, whatever a tool does past the ends of a
  table.

  Vinl and Vinh are the pad voltages where the DC transfer from pad to p2c, driver off, has a slope of 1, below and
  above the switching point.

  The aged model carries an NBTI threshold shift on every pMOS gate for the mission profile profiles/default.toml (15
  years at 85 C). The kit ships no ageing data. Every shift comes from the power law of the ageing-challenges paper
  with its stated coefficients, fitted on another process.
|
[Component]      sg13g2_IOPadIn
[Manufacturer]   IHP, sg13g2_io library of the ihp-sg13g2 PDK
[Package]
| variable              typ            min            max
R_pkg                   0              0              0
L_pkg                   0              0              0
C_pkg                   0              0              0
|
[Pin]  signal_name   model_name
pad    pad           sg13g2_IOPadIn_state
iovdd  iovdd         POWER
iovss  iovss         GND
vdd    vdd           POWER
vss    vss           GND
|
[Model Selector] sg13g2_IOPadIn_state
sg13g2_IOPadIn                  fresh, as the PDK's netlist
sg13g2_IOPadIn_aged             aged by NBTI for 15 years at 85 C
|
[Model] sg13g2_IOPadIn
Model_type Input
Vinl = 0.5846499
Vinh = 0.5929282
| variable              typ            min            max
C_comp       1.115029e-13   1.163705e-13   1.069748e-13
[Model Spec]
| variable              typ            min            max
Vinl            0.5846499       0.556769      0.6081619
Vinh            0.5929282      0.5644429      0.6193546
|
[Temperature Range]             25            125            -40
[Voltage Range]                3.3              3            3.6
|
[GND Clamp]
|     voltage         I(typ)         I(min)         I(max)
         -3.6   -0.001129709   -0.001171113   -0.001105478
         -3.5   -0.001087941   -0.001129562   -0.001063293
         -3.4    -0.00104619   -0.001088048   -0.001021412
         -3.3   -0.001004471   -0.001046574  -0.0009796993
         -3.2  -0.0009627871   -0.001005142  -0.0009378445
         -3.1  -0.0009211419  -0.0009637572  -0.0008960134
           -3  -0.0008795385  -0.0009224221  -0.0008542169
         -2.9  -0.0008379805  -0.0008811413  -0.0008124586
         -2.8  -0.0007964723  -0.0008399196  -0.0007707423
         -2.7   -0.000755019  -0.0007987626  -0.0007290724
         -2.6  -0.0007136262  -0.0007576764  -0.0006874539
         -2.5  -0.0006723006  -0.0007166683   -0.000645893
         -2.4    -0.00063105  -0.0006757467  -0.0006043965
         -2.3  -0.0005898838  -0.0006349214  -0.0005629731
         -2.2   -0.000548813  -0.0005942038  -0.0005216329
         -2.1   -0.000507851  -0.0005536077  -0.0004803884
           -2  -0.0004670142  -0.0005131495  -0.0004392551
         -1.9  -0.0004263229   -0.000472849  -0.0003982526
         -1.8  -0.0003858027  -0.0004327306  -0.0003574059
         -1.7  -0.0003454865  -0.0003928248  -0.0003167481
         -1.6  -0.0003054172    -0.00035317  -0.0002763234
         -1.5  -0.0002656527   -0.000313816  -0.0002361934
         -1.4  -0.0002265149  -0.0002748281  -0.0001966964
         -1.3  -0.0001877183  -0.0002365753  -0.0001575712
         -1.2   -0.000149643   -0.000198706  -0.0001192549
         -1.1  -0.0001126083  -0.0001616361   -8.22146e-05
           -1  -7.719019e-05  -0.0001256683  -4.749667e-05
         -0.9  -4.461965e-05  -9.130168e-05  -1.785895e-05
         -0.8  -1.777088e-05  -5.945895e-05  -1.789359e-06
         -0.7  -2.933691e-06  -3.188425e-05  -2.305893e-08
         -0.6  -1.246117e-07  -1.193229e-05  -2.216998e-10
         -0.5  -2.970442e-09  -2.366293e-06  -4.311129e-11
         -0.4  -1.020249e-10  -2.171096e-07  -3.964734e-11
         -0.3  -3.679953e-11  -1.371652e-08   -3.77076e-11
         -0.2  -3.338104e-11  -8.183666e-10  -3.599499e-11
         -0.1  -3.136788e-11  -7.253442e-11   -3.41996e-11
            0  -2.968985e-11  -2.803127e-11  -3.239996e-11
          0.1   7.831003e-11  -2.361447e-11  -2.292426e-11
          0.2   8.890931e-11   1.178701e-09  -2.030184e-11
          0.3   1.002376e-10   1.254389e-09   -1.75913e-11
          0.4   1.123553e-10   1.334614e-09   -1.47832e-11
          0.5   1.253277e-10   1.419657e-09   -1.18671e-11
          0.6   1.392258e-10   1.509811e-09  -8.831408e-12
          0.7   1.541262e-10   1.605391e-09  -5.663311e-12
          0.8   1.701119e-10   1.706731e-09  -2.348631e-12
          0.9   1.872729e-10   1.814184e-09   1.128338e-12
            1   2.057065e-10   1.928126e-09   4.784986e-12
          1.1   2.255181e-10   2.048954e-09   8.640563e-12
          1.2    2.46822e-10   2.177093e-09   1.271639e-11
          1.3   2.689123e-10    2.31299e-09      1.691e-11
          1.4    2.93513e-10   2.457123e-09   2.148611e-11
          1.5   3.200027e-10   2.609997e-09    2.63597e-11
          1.6   3.485379e-10   2.772149e-09    3.15626e-11
          1.7    3.79288e-10   2.944148e-09    3.71301e-11
          1.8   4.124366e-10     3.1266e-09   4.310127e-11
          1.9   4.481822e-10   3.320146e-09   4.951936e-11
            2   4.867402e-10   3.525467e-09   5.643226e-11
          2.1   5.299112e-10   3.743287e-09   6.389298e-11
          2.2    5.74942e-10   3.974374e-09   7.196024e-11
          2.3   6.235543e-10   4.219541e-09   8.069898e-11
          2.4   6.760448e-10   4.479654e-09   9.018117e-11
          2.5   7.327349e-10    4.75563e-09   1.004864e-10
          2.6   7.939724e-10   5.048443e-09   1.117031e-10
          2.7   8.601341e-10   5.359129e-09   1.239286e-10
          2.8   9.316279e-10   5.688787e-09   1.372712e-10
          2.9   1.008896e-09   6.038357e-09   1.518505e-10
            3   1.092416e-09   6.410754e-09    1.67799e-10
          3.1   1.182706e-09   6.410754e-09   1.852635e-10
          3.2   1.280327e-09   6.410754e-09   2.044064e-10
          3.3   1.385886e-09   6.410754e-09   2.254074e-10
          3.4   1.385886e-09   6.410754e-09   2.484658e-10
          3.5   1.385886e-09   6.410754e-09   2.738018e-10
          3.6   1.385886e-09   6.410754e-09   3.029696e-10
          3.8   1.385886e-09   6.410754e-09   3.029696e-10
            4   1.385886e-09   6.410754e-09   3.029696e-10
          4.2   1.385886e-09   6.410754e-09   3.029696e-10
          4.4   1.385886e-09   6.410754e-09   3.029696e-10
          4.6   1.385886e-09   6.410754e-09   3.029696e-10
          4.8   1.385886e-09   6.410754e-09   3.029696e-10
            5   1.385886e-09   6.410754e-09   3.029696e-10
          5.2   1.385886e-09   6.410754e-09   3.029696e-10
          5.4   1.385886e-09   6.410754e-09   3.029696e-10
          5.6   1.385886e-09   6.410754e-09   3.029696e-10
          5.8   1.385886e-09   6.410754e-09   3.029696e-10
            6   1.385886e-09   6.410754e-09   3.029696e-10
          6.2   1.385886e-09   6.410754e-09   3.029696e-10
          6.4   1.385886e-09   6.410754e-09   3.029696e-10
          6.6   1.385886e-09   6.410754e-09   3.029696e-10
          6.8   1.385886e-09   6.410754e-09   3.029696e-10
            7   1.385886e-09   6.410754e-09   3.029696e-10
          7.2   1.385886e-09   6.410754e-09   3.029696e-10
|
[POWER Clamp]
|     voltage         I(typ)         I(min)         I(max)
         -3.6    0.001395781    0.001443931    0.001367691
         -3.5    0.001343891    0.001392333    0.001315594
         -3.4     0.00129204    0.001340783     0.00126353
         -3.3     0.00124023    0.001289284    0.001211499
         -3.2    0.001188465     0.00123784    0.001159506
         -3.1    0.001136749    0.001186454    0.001107554
           -3    0.001085087    0.001135133    0.001055645
         -2.9    0.001033482    0.001083881    0.001003786
         -2.8   0.0009819405    0.001032705   0.0009519795
         -2.7   0.0009304693   0.0009816122   0.0009002323
         -2.6   0.0008790756   0.0009306102   0.0008485508
         -2.5   0.0008277679   0.0008797087   0.0007969426
         -2.4   0.0007765567   0.0008289189   0.0007454171
         -2.3    0.000725454   0.0007782535   0.0006939852
         -2.2   0.0006744744   0.0007277279   0.0006426603
         -2.1   0.0006236356   0.0006773602   0.0005914589
           -2   0.0005729593   0.0006271722   0.0005404014
         -1.9   0.0005224728   0.0005771908   0.0004895139
         -1.8   0.0004722105    0.000527449   0.0004388301
         -1.7    0.000422217   0.0004779881   0.0003883947
         -1.6   0.0003725513   0.0004288612   0.0003382685
         -1.5   0.0003232941   0.0003801372   0.0002885376
         -1.4   0.0002745586   0.0003319082   0.0002393284
         -1.3   0.0002265114   0.0002843008   0.0001908376
         -1.2   0.0001794093   0.0002374943   0.0001433901
         -1.1    0.000133673    0.000191754   9.767898e-05
           -1   9.017029e-05   0.0001474917   5.499286e-05
         -0.9   5.043574e-05   0.0001053813   1.920454e-05
         -0.8   1.838992e-05   6.677033e-05   1.382629e-06
         -0.7   2.213714e-06    3.38065e-05   1.407979e-08
         -0.6   6.993189e-08    1.07735e-05   3.400256e-10
         -0.5   2.183552e-09   1.500756e-06   1.894604e-10
         -0.4   5.484638e-10   1.083519e-07   1.431905e-10
         -0.3    3.72051e-10   7.445429e-09   1.020234e-10
         -0.2   2.376683e-10    1.15784e-09   6.468656e-11
         -0.1   1.141605e-10   4.126316e-10   3.079011e-11
            0              0              0              0
          0.1              0              0              0
          0.2              0              0              0
          0.3              0              0              0
          0.4              0              0              0
          0.5              0              0              0
          0.6              0              0              0
          0.7              0              0              0
          0.8              0              0              0
          0.9              0              0              0
            1              0              0              0
          1.1              0              0              0
          1.2              0              0              0
          1.3              0              0              0
          1.4              0              0              0
          1.5              0              0              0
          1.6              0              0              0
          1.7              0              0              0
          1.8              0              0              0
          1.9              0              0              0
            2              0              0              0
          2.1              0              0              0
          2.2              0              0              0
          2.3              0              0              0
          2.4              0              0              0
          2.5              0              0              0
          2.6              0              0              0
          2.7              0              0              0
          2.8              0              0              0
          2.9              0              0              0
            3              0              0              0
          3.1              0              0              0
          3.2              0              0              0
          3.3              0              0              0
          3.4              0              0              0
          3.5              0              0              0
          3.6              0              0              0
          3.8              0              0              0
            4              0              0              0
          4.2              0              0              0
          4.4              0              0              0
          4.6              0              0              0
          4.8              0              0              0
            5              0              0              0
          5.2              0              0              0
          5.4              0              0              0
          5.6              0              0              0
          5.8              0              0              0
            6              0              0              0
          6.2              0              0              0
          6.4              0              0              0
          6.6              0              0              0
          6.8              0              0              0
            7              0              0              0
          7.2              0              0              0
|
[Model] sg13g2_IOPadIn_aged
Model_type Input
Vinl = 0.5855165
Vinh = 0.5929242
| variable              typ            min            max
C_comp       1.114918e-13   1.163732e-13   1.069748e-13
[Model Spec]
| variable              typ            min            max
Vinl            0.5855165      0.5575691      0.6091943
Vinh            0.5929242      0.5644738      0.6193453
|
[Temperature Range]             25            125            -40
[Voltage Range]                3.3              3            3.6
|
[GND Clamp]
|     voltage         I(typ)         I(min)         I(max)
         -3.6   -0.001129709   -0.001171113   -0.001105478
         -3.5   -0.001087941   -0.001129562   -0.001063293
         -3.4    -0.00104619   -0.001088048   -0.001021412
         -3.3   -0.001004471   -0.001046574  -0.0009796993
         -3.2  -0.0009627871   -0.001005142  -0.0009378445
         -3.1  -0.0009211419  -0.0009637572  -0.0008960134
           -3  -0.0008795385  -0.0009224221  -0.0008542169
         -2.9  -0.0008379805  -0.0008811413  -0.0008124586
         -2.8  -0.0007964723  -0.0008399196  -0.0007707423
         -2.7   -0.000755019  -0.0007987626  -0.0007290724
         -2.6  -0.0007136262  -0.0007576764  -0.0006874539
         -2.5  -0.0006723006  -0.0007166683   -0.000645893
         -2.4    -0.00063105  -0.0006757467  -0.0006043965
         -2.3  -0.0005898838  -0.0006349214  -0.0005629731
         -2.2   -0.000548813  -0.0005942038  -0.0005216329
         -2.1   -0.000507851  -0.0005536077  -0.0004803884
           -2  -0.0004670142  -0.0005131495  -0.0004392551
         -1.9  -0.0004263229   -0.000472849  -0.0003982526
         -1.8  -0.0003858027  -0.0004327306  -0.0003574059
         -1.7  -0.0003454865  -0.0003928248  -0.0003167481
         -1.6  -0.0003054172    -0.00035317  -0.0002763234
         -1.5  -0.0002656527   -0.000313816  -0.0002361934
         -1.4  -0.0002265149  -0.0002748281  -0.0001966964
         -1.3  -0.0001877183  -0.0002365753  -0.0001575712
         -1.2   -0.000149643   -0.000198706  -0.0001192549
         -1.1  -0.0001126083  -0.0001616361   -8.22146e-05
           -1  -7.719019e-05  -0.0001256683  -4.749667e-05
         -0.9  -4.461965e-05  -9.130168e-05  -1.785895e-05
         -0.8  -1.777088e-05  -5.945895e-05  -1.789359e-06
         -0.7  -2.933691e-06  -3.188425e-05  -2.305893e-08
         -0.6  -1.246117e-07  -1.193229e-05  -2.216998e-10
         -0.5  -2.970442e-09  -2.366293e-06  -4.311128e-11
         -0.4  -1.020249e-10  -2.171096e-07  -3.964734e-11
         -0.3  -3.679953e-11  -1.371652e-08   -3.77076e-11
         -0.2  -3.338104e-11  -8.183666e-10  -3.599499e-11
         -0.1  -3.136787e-11  -7.253442e-11   -3.41996e-11
            0  -2.968985e-11  -2.803127e-11  -3.239996e-11
          0.1   7.831004e-11  -2.361447e-11  -2.292426e-11
          0.2   8.890931e-11   1.178701e-09  -2.030184e-11
          0.3   1.002376e-10   1.254389e-09   -1.75913e-11
          0.4   1.123553e-10   1.334614e-09  -1.478321e-11
          0.5   1.253277e-10   1.419657e-09   -1.18671e-11
          0.6   1.392258e-10   1.509811e-09  -8.831408e-12
          0.7   1.541262e-10   1.605391e-09  -5.663311e-12
          0.8   1.701119e-10   1.706731e-09  -2.348631e-12
          0.9   1.872729e-10   1.814184e-09   1.128338e-12
            1   2.057065e-10   1.928126e-09   4.784996e-12
          1.1   2.255181e-10   2.048954e-09   8.640563e-12
          1.2    2.46822e-10   2.177093e-09   1.271639e-11
          1.3   2.689123e-10    2.31299e-09   1.690999e-11
          1.4    2.93513e-10   2.457123e-09   2.148611e-11
          1.5   3.200027e-10   2.609997e-09    2.63597e-11
          1.6   3.485379e-10   2.772149e-09    3.15626e-11
          1.7    3.79288e-10   2.944148e-09   3.713012e-11
          1.8   4.124366e-10     3.1266e-09   4.310127e-11
          1.9   4.481822e-10   3.320146e-09   4.951938e-11
            2   4.867402e-10   3.525467e-09   5.643226e-11
          2.1   5.299113e-10   3.743287e-09   6.389298e-11
          2.2    5.74942e-10   3.974374e-09   7.196024e-11
          2.3   6.235543e-10   4.219541e-09   8.069896e-11
          2.4   6.760448e-10   4.479654e-09   9.018117e-11
          2.5   7.327349e-10    4.75563e-09   1.004864e-10
          2.6   7.939724e-10   5.048443e-09    1.11703e-10
          2.7   8.601341e-10   5.359129e-09   1.239286e-10
          2.8   9.316279e-10   5.688787e-09   1.372712e-10
          2.9   1.008896e-09   6.038357e-09   1.518505e-10
            3   1.092416e-09   6.410754e-09    1.67799e-10
          3.1   1.182706e-09   6.410754e-09   1.852635e-10
          3.2   1.280327e-09   6.410754e-09   2.044064e-10
          3.3   1.385886e-09   6.410754e-09   2.254074e-10
          3.4   1.385886e-09   6.410754e-09   2.484658e-10
          3.5   1.385886e-09   6.410754e-09   2.738018e-10
          3.6   1.385886e-09   6.410754e-09   3.029696e-10
          3.8   1.385886e-09   6.410754e-09   3.029696e-10
            4   1.385886e-09   6.410754e-09   3.029696e-10
          4.2   1.385886e-09   6.410754e-09   3.029696e-10
          4.4   1.385886e-09   6.410754e-09   3.029696e-10
          4.6   1.385886e-09   6.410754e-09   3.029696e-10
          4.8   1.385886e-09   6.410754e-09   3.029696e-10
            5   1.385886e-09   6.410754e-09   3.029696e-10
          5.2   1.385886e-09   6.410754e-09   3.029696e-10
          5.4   1.385886e-09   6.410754e-09   3.029696e-10
          5.6   1.385886e-09   6.410754e-09   3.029696e-10
          5.8   1.385886e-09   6.410754e-09   3.029696e-10
            6   1.385886e-09   6.410754e-09   3.029696e-10
          6.2   1.385886e-09   6.410754e-09   3.029696e-10
          6.4   1.385886e-09   6.410754e-09   3.029696e-10
          6.6   1.385886e-09   6.410754e-09   3.029696e-10
          6.8   1.385886e-09   6.410754e-09   3.029696e-10
            7   1.385886e-09   6.410754e-09   3.029696e-10
          7.2   1.385886e-09   6.410754e-09   3.029696e-10
|
[POWER Clamp]
|     voltage         I(typ)         I(min)         I(max)
         -3.6    0.001395781    0.001443931    0.001367691
         -3.5    0.001343891    0.001392333    0.001315594
         -3.4     0.00129204    0.001340783     0.00126353
         -3.3     0.00124023    0.001289284    0.001211499
         -3.2    0.001188465     0.00123784    0.001159506
         -3.1    0.001136749    0.001186454    0.001107554
           -3    0.001085087    0.001135133    0.001055645
         -2.9    0.001033482    0.001083881    0.001003786
         -2.8   0.0009819405    0.001032705   0.0009519795
         -2.7   0.0009304693   0.0009816122   0.0009002323
         -2.6   0.0008790756   0.0009306102   0.0008485508
         -2.5   0.0008277679   0.0008797087   0.0007969426
         -2.4   0.0007765567   0.0008289189   0.0007454171
         -2.3    0.000725454   0.0007782535   0.0006939852
         -2.2   0.0006744744   0.0007277279   0.0006426603
         -2.1   0.0006236356   0.0006773602   0.0005914589
           -2   0.0005729593   0.0006271722   0.0005404014
         -1.9   0.0005224728   0.0005771908   0.0004895139
         -1.8   0.0004722105    0.000527449   0.0004388301
         -1.7    0.000422217   0.0004779881   0.0003883947
         -1.6   0.0003725513   0.0004288612   0.0003382685
         -1.5   0.0003232941   0.0003801372   0.0002885376
         -1.4   0.0002745586   0.0003319082   0.0002393284
         -1.3   0.0002265114   0.0002843008   0.0001908376
         -1.2   0.0001794093   0.0002374943   0.0001433901
         -1.1    0.000133673    0.000191754   9.767898e-05
           -1   9.017029e-05   0.0001474917   5.499286e-05
         -0.9   5.043574e-05   0.0001053813   1.920454e-05
         -0.8   1.838992e-05   6.677033e-05   1.382629e-06
         -0.7   2.213714e-06    3.38065e-05   1.407979e-08
         -0.6   6.993189e-08    1.07735e-05   3.400257e-10
         -0.5   2.183552e-09   1.500756e-06   1.894604e-10
         -0.4   5.484637e-10   1.083519e-07   1.431905e-10
         -0.3   3.720509e-10   7.445429e-09   1.020234e-10
         -0.2   2.376683e-10    1.15784e-09   6.468653e-11
         -0.1   1.141604e-10   4.126317e-10   3.079011e-11
            0              0              0              0
          0.1              0              0              0
          0.2              0              0              0
          0.3              0              0              0
          0.4              0              0              0
          0.5              0              0              0
          0.6              0              0              0
          0.7              0              0              0
          0.8              0              0              0
          0.9              0              0              0
            1              0              0              0
          1.1              0              0              0
          1.2              0              0              0
          1.3              0              0              0
          1.4              0              0              0
          1.5              0              0              0
          1.6              0              0              0
          1.7              0              0              0
          1.8              0              0              0
          1.9              0              0              0
            2              0              0              0
          2.1              0              0              0
          2.2              0              0              0
          2.3              0              0              0
          2.4              0              0              0
          2.5              0              0              0
          2.6              0              0              0
          2.7              0              0              0
          2.8              0              0              0
          2.9              0              0              0
            3              0              0              0
          3.1              0              0              0
          3.2              0              0              0
          3.3              0              0              0
          3.4              0              0              0
          3.5              0              0              0
          3.6              0              0              0
          3.8              0              0              0
            4              0              0              0
          4.2              0              0              0
          4.4              0              0              0
          4.6              0              0              0
          4.8              0              0              0
            5              0              0              0
          5.2              0              0              0
          5.4              0              0              0
          5.6              0              0              0
          5.8              0              0              0
            6              0              0              0
          6.2              0              0              0
          6.4              0              0              0
          6.6              0              0              0
          6.8              0              0              0
            7              0              0              0
          7.2              0              0              0
|
[End]
