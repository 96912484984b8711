# IBIS fixture study

Written by `knage fixtures --cells sg13g2_IOPadOut4mA sg13g2_IOPadOut30mA sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut4mA sg13g2_IOPadInOut30mA`. Each edge's waveforms go into a pair of fixtures of equal R, one to GND and one to Vcc, and the pair chosen here is written into `decks/fixtures.json`, which `knage ibis` reads. Every candidate was played back in every column, fresh and aged, on the tuning loads of `tests/cases/tuning_loads.toml` against the transistor pad of the same corner. The unseen loads of `tests/cases/unseen_loads.toml` were not scored in this study.

Worst is the figure (delay or slew) that uses most of its bound of 5 % or 2 ps over the loads, columns, states and both figures. Aged shift is the largest difference between the aged and the fresh model's delay error on one load and column. The chosen pair has the smallest worst error, first among the pairs within the bound whose aged shift stays within 2 ps, then among the pairs within the bound, and where no pair is within the bound, over all.

C_comp is the one the file holds, over the driven states on an Output pad and with the driver off on a three-state or I/O pad. A three-state or I/O pad is also scored with C_comp over its driven states, for the record, and that figure is not chosen, because the same model is the pad's receiver or bus load, where the driver is off.

## sg13g2_IOPadOut4mA

| edge | C_comp | R_fixture (ohm) | worst | aged shift (ps) | chosen |
| --- | --- | --- | --- | --- | --- |
| rising | driven | 25 | worst delay +1.28 % (+11.5 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.48 |  |
| falling | driven | 25 | worst delay +1.20 % (+8.4 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 5.82 |  |
| rising | driven | 50 | worst delay +1.14 % (+10.3 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.44 |  |
| falling | driven | 50 | worst delay +1.59 % (+11.1 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 3.15 |  |
| rising | driven | 100 | worst slew -0.87 % (-9.0 ps) at typ fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.50 |  |
| falling | driven | 100 | worst delay +2.02 % (+14.1 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 4.85 |  |
| rising | driven | 150 | worst slew -0.69 % (-7.1 ps) at typ fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.51 |  |
| falling | driven | 150 | worst delay +2.16 % (+15.1 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 3.39 |  |
| rising | driven | 200 | worst delay +0.54 % (+12.7 ps) at min aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.44 |  |
| falling | driven | 200 | worst delay +2.16 % (+15.1 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.05 |  |
| rising | driven | 250 | worst delay +0.47 % (+10.9 ps) at min aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.62 | yes |
| falling | driven | 250 | worst delay +2.07 % (+14.4 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.48 | yes |
| rising | driven | 300 | worst delay -0.53 % (-8.2 ps) at max aged into c_3p; 0 of 60 figures past 5 % or 2 ps | 0.96 |  |
| falling | driven | 300 | worst delay +1.94 % (+13.6 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 3.43 |  |
| rising | driven | 400 | worst delay -0.78 % (-12.0 ps) at max aged into c_3p; 0 of 60 figures past 5 % or 2 ps | 0.72 |  |
| falling | driven | 400 | worst slew +1.95 % (+12.9 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 4.02 |  |
| rising | driven | 500 | worst slew +1.16 % (+8.6 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.52 |  |
| falling | driven | 500 | worst slew +2.11 % (+14.0 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 3.89 |  |
| rising | driven | 750 | worst slew +2.03 % (+14.6 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.77 |  |
| falling | driven | 750 | worst slew +2.49 % (+16.5 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.86 |  |
| rising | driven | 1000 | worst slew +2.64 % (+19.1 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.86 |  |
| falling | driven | 1000 | worst slew +2.77 % (+18.3 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.36 |  |

## sg13g2_IOPadOut30mA

| edge | C_comp | R_fixture (ohm) | worst | aged shift (ps) | chosen |
| --- | --- | --- | --- | --- | --- |
| rising | driven | 25 | worst slew +14.43 % (+132.7 ps) at min fresh into c_2p; 6 of 60 figures past 5 % or 2 ps | 1.26 |  |
| falling | driven | 25 | worst slew -18.91 % (-271.8 ps) at min fresh into c_2p; 18 of 60 figures past 5 % or 2 ps | 6.62 |  |
| rising | driven | 50 | worst slew +14.35 % (+132.0 ps) at min fresh into c_2p; 6 of 60 figures past 5 % or 2 ps | 0.97 |  |
| falling | driven | 50 | worst slew -14.72 % (-211.5 ps) at min fresh into c_2p; 6 of 60 figures past 5 % or 2 ps | 5.33 |  |
| rising | driven | 100 | worst slew +14.23 % (+130.9 ps) at min fresh into c_2p; 6 of 60 figures past 5 % or 2 ps | 1.47 |  |
| falling | driven | 100 | worst slew -10.57 % (-151.9 ps) at min fresh into c_2p; 6 of 60 figures past 5 % or 2 ps | 3.15 |  |
| rising | driven | 150 | worst slew +13.75 % (+126.5 ps) at min fresh into c_2p; 7 of 60 figures past 5 % or 2 ps | 2.42 |  |
| falling | driven | 150 | worst slew -8.06 % (-114.3 ps) at min aged into c_2p; 4 of 60 figures past 5 % or 2 ps | 2.59 |  |
| rising | driven | 200 | worst slew +12.91 % (+118.7 ps) at min fresh into c_2p; 6 of 60 figures past 5 % or 2 ps | 3.71 |  |
| falling | driven | 200 | worst slew -6.12 % (-86.8 ps) at min aged into c_2p; 2 of 60 figures past 5 % or 2 ps | 2.98 |  |
| rising | driven | 250 | worst slew +11.98 % (+111.4 ps) at min aged into c_2p; 6 of 60 figures past 5 % or 2 ps | 4.81 |  |
| falling | driven | 250 | worst delay +5.06 % (+75.5 ps) at max aged into ladder_6; 1 of 60 figures past 5 % or 2 ps | 3.29 | yes |
| rising | driven | 300 | worst slew +10.91 % (+101.5 ps) at min aged into c_2p; 4 of 60 figures past 5 % or 2 ps | 5.24 |  |
| falling | driven | 300 | worst slew +5.54 % (+51.0 ps) at max aged into c_6p; 4 of 60 figures past 5 % or 2 ps | 3.69 |  |
| rising | driven | 400 | worst slew +8.69 % (+80.9 ps) at min aged into c_2p; 3 of 60 figures past 5 % or 2 ps | 5.37 |  |
| falling | driven | 400 | worst slew +6.38 % (+58.7 ps) at max aged into c_6p; 6 of 60 figures past 5 % or 2 ps | 4.33 |  |
| rising | driven | 500 | worst slew +6.70 % (+62.3 ps) at min aged into c_2p; 5 of 60 figures past 5 % or 2 ps | 5.48 |  |
| falling | driven | 500 | worst slew +6.93 % (+63.8 ps) at max aged into c_6p; 7 of 60 figures past 5 % or 2 ps | 4.81 |  |
| rising | driven | 750 | worst delay -6.24 % (-74.6 ps) at max fresh into c_2p; 8 of 60 figures past 5 % or 2 ps | 5.34 | yes |
| falling | driven | 750 | worst slew +7.66 % (+70.5 ps) at max aged into c_6p; 14 of 60 figures past 5 % or 2 ps | 5.47 |  |
| rising | driven | 1000 | worst delay -6.77 % (-80.9 ps) at max fresh into c_2p; 12 of 60 figures past 5 % or 2 ps | 5.14 |  |
| falling | driven | 1000 | worst slew +8.02 % (+73.8 ps) at max aged into c_6p; 16 of 60 figures past 5 % or 2 ps | 5.66 |  |

## sg13g2_IOPadTriOut16mA

| edge | C_comp | R_fixture (ohm) | worst | aged shift (ps) | chosen |
| --- | --- | --- | --- | --- | --- |
| rising | off | 25 | worst slew -4.21 % (-38.2 ps) at typ aged into c_3p; 0 of 60 figures past 5 % or 2 ps | 0.87 |  |
| falling | off | 25 | worst slew -18.42 % (-151.2 ps) at min fresh into c_1p; 18 of 60 figures past 5 % or 2 ps | 4.80 |  |
| rising | off | 50 | worst slew -3.95 % (-35.8 ps) at typ aged into c_3p; 0 of 60 figures past 5 % or 2 ps | 0.91 |  |
| falling | off | 50 | worst slew -15.30 % (-125.6 ps) at min fresh into c_1p; 10 of 60 figures past 5 % or 2 ps | 4.29 |  |
| rising | off | 100 | worst slew -3.26 % (-45.0 ps) at min aged into c_3p; 0 of 60 figures past 5 % or 2 ps | 1.14 |  |
| falling | off | 100 | worst slew -12.06 % (-99.0 ps) at min fresh into c_1p; 6 of 60 figures past 5 % or 2 ps | 3.30 |  |
| rising | off | 150 | worst slew -2.87 % (-39.7 ps) at min aged into c_3p; 0 of 60 figures past 5 % or 2 ps | 0.77 |  |
| falling | off | 150 | worst slew -10.30 % (-84.5 ps) at min fresh into c_1p; 6 of 60 figures past 5 % or 2 ps | 2.42 |  |
| rising | off | 200 | worst slew -2.57 % (-35.6 ps) at min aged into c_3p; 0 of 60 figures past 5 % or 2 ps | 0.79 |  |
| falling | off | 200 | worst slew -8.93 % (-73.3 ps) at min fresh into c_1p; 4 of 60 figures past 5 % or 2 ps | 1.85 |  |
| rising | off | 250 | worst slew -2.31 % (-32.0 ps) at min aged into c_3p; 0 of 60 figures past 5 % or 2 ps | 0.98 |  |
| falling | off | 250 | worst slew -7.74 % (-63.5 ps) at min fresh into c_1p; 3 of 60 figures past 5 % or 2 ps | 1.54 |  |
| rising | off | 300 | worst slew -2.20 % (-29.8 ps) at min fresh into c_3p; 0 of 60 figures past 5 % or 2 ps | 1.16 | yes |
| falling | off | 300 | worst slew -6.64 % (-54.5 ps) at min fresh into c_1p; 2 of 60 figures past 5 % or 2 ps | 1.39 |  |
| rising | off | 400 | worst slew -2.29 % (-31.0 ps) at min fresh into c_3p; 0 of 60 figures past 5 % or 2 ps | 2.05 |  |
| falling | off | 400 | worst slew -4.79 % (-39.4 ps) at min fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.47 |  |
| rising | off | 500 | worst slew -2.47 % (-33.4 ps) at min fresh into c_3p; 0 of 60 figures past 5 % or 2 ps | 2.65 |  |
| falling | off | 500 | worst delay +4.19 % (+41.6 ps) at max aged into ladder_6; 0 of 60 figures past 5 % or 2 ps | 1.58 | yes |
| rising | off | 750 | worst slew -2.93 % (-39.7 ps) at min fresh into c_3p; 0 of 60 figures past 5 % or 2 ps | 3.36 |  |
| falling | off | 750 | worst delay +4.51 % (+44.8 ps) at max aged into ladder_6; 0 of 60 figures past 5 % or 2 ps | 1.69 |  |
| rising | off | 1000 | worst slew -3.16 % (-42.8 ps) at min fresh into c_3p; 0 of 60 figures past 5 % or 2 ps | 3.66 |  |
| falling | off | 1000 | worst delay +4.72 % (+46.8 ps) at max aged into ladder_6; 0 of 60 figures past 5 % or 2 ps | 1.75 |  |
| rising | driven | 25 | worst slew +6.63 % (+47.2 ps) at min fresh into c_1p; 6 of 60 figures past 5 % or 2 ps | 0.58 |  |
| falling | driven | 25 | worst slew -11.23 % (-92.2 ps) at min fresh into c_1p; 6 of 60 figures past 5 % or 2 ps | 4.83 |  |
| rising | driven | 50 | worst slew +6.76 % (+48.1 ps) at min fresh into c_1p; 6 of 60 figures past 5 % or 2 ps | 0.41 |  |
| falling | driven | 50 | worst slew -8.12 % (-66.7 ps) at min fresh into c_1p; 6 of 60 figures past 5 % or 2 ps | 4.22 |  |
| rising | driven | 100 | worst slew +7.37 % (+25.5 ps) at max fresh into c_1p; 6 of 60 figures past 5 % or 2 ps | 0.34 |  |
| falling | driven | 100 | worst slew -5.29 % (-43.4 ps) at min fresh into c_1p; 1 of 60 figures past 5 % or 2 ps | 2.99 |  |
| rising | driven | 150 | worst slew +7.80 % (+27.0 ps) at max fresh into c_1p; 6 of 60 figures past 5 % or 2 ps | 0.42 |  |
| falling | driven | 150 | worst slew -4.03 % (-33.1 ps) at min fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.98 |  |
| rising | driven | 200 | worst slew +7.84 % (+27.2 ps) at max fresh into c_1p; 6 of 60 figures past 5 % or 2 ps | 0.65 |  |
| falling | driven | 200 | worst delay +3.28 % (+46.4 ps) at max aged into c_10p; 0 of 60 figures past 5 % or 2 ps | 1.32 |  |
| rising | driven | 250 | worst slew +7.60 % (+26.3 ps) at max fresh into c_1p; 6 of 60 figures past 5 % or 2 ps | 0.81 |  |
| falling | driven | 250 | worst delay +3.25 % (+46.0 ps) at max aged into c_10p; 0 of 60 figures past 5 % or 2 ps | 1.15 |  |
| rising | driven | 300 | worst slew +7.56 % (+54.4 ps) at min aged into c_1p; 6 of 60 figures past 5 % or 2 ps | 1.25 |  |
| falling | driven | 300 | worst delay +3.23 % (+45.8 ps) at max aged into c_10p; 0 of 60 figures past 5 % or 2 ps | 1.14 |  |
| rising | driven | 400 | worst slew +7.51 % (+54.0 ps) at min aged into c_1p; 6 of 60 figures past 5 % or 2 ps | 1.80 |  |
| falling | driven | 400 | worst delay +3.47 % (+34.5 ps) at max aged into ladder_6; 0 of 60 figures past 5 % or 2 ps | 1.09 |  |
| rising | driven | 500 | worst slew +7.22 % (+51.9 ps) at min aged into c_1p; 6 of 60 figures past 5 % or 2 ps | 2.18 |  |
| falling | driven | 500 | worst slew +4.24 % (+17.0 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.11 |  |
| rising | driven | 750 | worst slew +6.19 % (+44.5 ps) at min aged into c_1p; 4 of 60 figures past 5 % or 2 ps | 2.45 |  |
| falling | driven | 750 | worst slew +5.81 % (+23.3 ps) at max aged into c_1p; 2 of 60 figures past 5 % or 2 ps | 1.31 |  |
| rising | driven | 1000 | worst slew +5.21 % (+37.5 ps) at min aged into c_1p; 1 of 60 figures past 5 % or 2 ps | 2.41 |  |
| falling | driven | 1000 | worst slew +6.66 % (+26.7 ps) at max aged into c_1p; 4 of 60 figures past 5 % or 2 ps | 1.46 |  |

## sg13g2_IOPadInOut4mA

| edge | C_comp | R_fixture (ohm) | worst | aged shift (ps) | chosen |
| --- | --- | --- | --- | --- | --- |
| rising | off | 25 | worst slew -2.95 % (-21.6 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.39 |  |
| falling | off | 25 | worst slew -1.28 % (-19.3 ps) at min fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 7.69 |  |
| rising | off | 50 | worst slew -2.76 % (-20.2 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.03 |  |
| falling | off | 50 | worst slew -1.14 % (-17.2 ps) at min aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 6.06 |  |
| rising | off | 100 | worst slew -2.47 % (-26.0 ps) at typ fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.27 |  |
| falling | off | 100 | worst delay +1.29 % (+9.8 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 3.85 |  |
| rising | off | 150 | worst slew -2.27 % (-23.9 ps) at typ fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 0.52 |  |
| falling | off | 150 | worst delay +1.41 % (+10.7 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.88 |  |
| rising | off | 200 | worst slew -2.06 % (-33.6 ps) at min fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 0.40 |  |
| falling | off | 200 | worst delay +1.41 % (+10.7 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.64 |  |
| rising | off | 250 | worst slew -1.96 % (-31.8 ps) at min fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 0.56 |  |
| falling | off | 250 | worst delay +1.35 % (+10.3 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 3.74 |  |
| rising | off | 300 | worst slew -1.88 % (-30.6 ps) at min fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 0.90 |  |
| falling | off | 300 | worst delay +1.26 % (+9.6 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.39 | yes |
| rising | off | 400 | worst slew -1.60 % (-26.0 ps) at min fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.37 |  |
| falling | off | 400 | worst slew +1.08 % (+7.2 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.85 |  |
| rising | off | 500 | worst slew -1.45 % (-23.7 ps) at min fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 0.76 | yes |
| falling | off | 500 | worst slew +1.34 % (+9.0 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 4.41 |  |
| rising | off | 750 | worst slew -1.02 % (-16.5 ps) at min fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.19 |  |
| falling | off | 750 | worst slew +1.81 % (+12.1 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.12 |  |
| rising | off | 1000 | worst slew +1.41 % (+10.3 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.22 |  |
| falling | off | 1000 | worst slew +2.11 % (+14.1 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 3.26 |  |
| rising | driven | 25 | worst slew -1.29 % (-9.7 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.83 |  |
| falling | driven | 25 | worst delay +1.39 % (+10.7 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 7.64 |  |
| rising | driven | 50 | worst delay +1.12 % (+10.5 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.46 |  |
| falling | driven | 50 | worst delay +1.63 % (+12.4 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 5.97 |  |
| rising | driven | 100 | worst slew -0.86 % (-9.0 ps) at typ fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.73 |  |
| falling | driven | 100 | worst delay +1.85 % (+14.1 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 3.78 |  |
| rising | driven | 150 | worst slew -0.67 % (-7.1 ps) at typ fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 0.95 |  |
| falling | driven | 150 | worst delay +1.86 % (+14.1 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 3.04 |  |
| rising | driven | 200 | worst delay +0.55 % (+13.6 ps) at min aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 0.84 |  |
| falling | driven | 200 | worst slew +2.02 % (+13.5 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.76 |  |
| rising | driven | 250 | worst delay +0.47 % (+11.5 ps) at min aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.05 |  |
| falling | driven | 250 | worst slew +2.19 % (+14.6 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 4.17 |  |
| rising | driven | 300 | worst delay -0.53 % (-8.4 ps) at max aged into c_3p; 0 of 60 figures past 5 % or 2 ps | 0.87 |  |
| falling | driven | 300 | worst slew +2.35 % (+15.7 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.46 |  |
| rising | driven | 400 | worst delay -0.78 % (-12.4 ps) at max aged into c_3p; 0 of 60 figures past 5 % or 2 ps | 2.81 |  |
| falling | driven | 400 | worst slew +2.50 % (+16.7 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 3.13 |  |
| rising | driven | 500 | worst slew +1.16 % (+8.5 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 0.97 |  |
| falling | driven | 500 | worst slew +2.65 % (+17.7 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 4.77 |  |
| rising | driven | 750 | worst slew +2.02 % (+14.8 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.56 |  |
| falling | driven | 750 | worst slew +2.93 % (+19.6 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.24 |  |
| rising | driven | 1000 | worst slew +2.60 % (+19.0 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 2.22 |  |
| falling | driven | 1000 | worst slew +3.14 % (+21.0 ps) at max aged into c_1p; 0 of 60 figures past 5 % or 2 ps | 3.54 |  |

## sg13g2_IOPadInOut30mA

| edge | C_comp | R_fixture (ohm) | worst | aged shift (ps) | chosen |
| --- | --- | --- | --- | --- | --- |
| rising | off | 25 | worst slew +3.85 % (+13.0 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.45 |  |
| falling | off | 25 | worst slew -33.18 % (-427.5 ps) at min fresh into c_1p; 54 of 60 figures past 5 % or 2 ps | 7.23 |  |
| rising | off | 50 | worst slew -2.98 % (-46.9 ps) at typ aged into c_10p; 0 of 60 figures past 5 % or 2 ps | 1.41 | yes |
| falling | off | 50 | worst slew -29.44 % (-379.3 ps) at min fresh into c_1p; 32 of 60 figures past 5 % or 2 ps | 5.99 |  |
| rising | off | 100 | worst slew +3.11 % (+10.5 ps) at max fresh into c_1p; 0 of 60 figures past 5 % or 2 ps | 1.29 |  |
| falling | off | 100 | worst slew -24.45 % (-308.2 ps) at min aged into c_1p; 21 of 60 figures past 5 % or 2 ps | 3.91 |  |
| rising | off | 150 | worst slew -2.97 % (-33.3 ps) at max fresh into c_10p; 0 of 60 figures past 5 % or 2 ps | 2.30 |  |
| falling | off | 150 | worst slew -20.71 % (-261.0 ps) at min aged into c_1p; 14 of 60 figures past 5 % or 2 ps | 2.94 |  |
| rising | off | 200 | worst slew -3.42 % (-38.4 ps) at max fresh into c_10p; 0 of 60 figures past 5 % or 2 ps | 3.23 |  |
| falling | off | 200 | worst slew -17.67 % (-222.7 ps) at min aged into c_1p; 10 of 60 figures past 5 % or 2 ps | 3.34 |  |
| rising | off | 250 | worst slew -4.41 % (-24.8 ps) at max fresh into c_3p; 0 of 60 figures past 5 % or 2 ps | 4.70 |  |
| falling | off | 250 | worst slew -15.23 % (-192.0 ps) at min aged into c_1p; 10 of 60 figures past 5 % or 2 ps | 3.69 |  |
| rising | off | 300 | worst slew -5.35 % (-30.1 ps) at max fresh into c_3p; 1 of 60 figures past 5 % or 2 ps | 5.62 |  |
| falling | off | 300 | worst slew -13.27 % (-167.2 ps) at min aged into c_1p; 8 of 60 figures past 5 % or 2 ps | 3.93 |  |
| rising | off | 400 | worst slew -6.62 % (-37.3 ps) at max fresh into c_3p; 3 of 60 figures past 5 % or 2 ps | 6.75 |  |
| falling | off | 400 | worst slew -10.39 % (-130.9 ps) at min aged into c_1p; 7 of 60 figures past 5 % or 2 ps | 4.20 |  |
| rising | off | 500 | worst slew -7.40 % (-41.6 ps) at max fresh into c_3p; 15 of 60 figures past 5 % or 2 ps | 7.26 |  |
| falling | off | 500 | worst slew -8.43 % (-106.2 ps) at min aged into c_1p; 8 of 60 figures past 5 % or 2 ps | 4.39 |  |
| rising | off | 750 | worst slew -8.28 % (-46.6 ps) at max fresh into c_3p; 22 of 60 figures past 5 % or 2 ps | 7.66 |  |
| falling | off | 750 | worst delay +5.92 % (+81.3 ps) at max aged into c_10p; 7 of 60 figures past 5 % or 2 ps | 4.67 | yes |
| rising | off | 1000 | worst slew -9.32 % (-31.5 ps) at max fresh into c_1p; 24 of 60 figures past 5 % or 2 ps | 7.71 |  |
| falling | off | 1000 | worst delay +6.03 % (+82.7 ps) at max aged into c_10p; 6 of 60 figures past 5 % or 2 ps | 4.64 |  |
| rising | driven | 25 | worst slew +27.21 % (+91.9 ps) at max fresh into c_1p; 20 of 60 figures past 5 % or 2 ps | 2.51 |  |
| falling | driven | 25 | worst slew -24.57 % (-316.5 ps) at min fresh into c_1p; 29 of 60 figures past 5 % or 2 ps | 7.69 |  |
| rising | driven | 50 | worst slew +25.85 % (+87.3 ps) at max fresh into c_1p; 16 of 60 figures past 5 % or 2 ps | 2.09 |  |
| falling | driven | 50 | worst slew -20.48 % (-263.9 ps) at min fresh into c_1p; 22 of 60 figures past 5 % or 2 ps | 6.51 |  |
| rising | driven | 100 | worst slew +24.07 % (+166.4 ps) at min fresh into c_1p; 19 of 60 figures past 5 % or 2 ps | 1.66 |  |
| falling | driven | 100 | worst slew -15.98 % (-205.9 ps) at min fresh into c_1p; 9 of 60 figures past 5 % or 2 ps | 4.31 |  |
| rising | driven | 150 | worst slew +23.12 % (+159.8 ps) at min fresh into c_1p; 20 of 60 figures past 5 % or 2 ps | 1.93 |  |
| falling | driven | 150 | worst slew -13.19 % (-169.9 ps) at min fresh into c_1p; 6 of 60 figures past 5 % or 2 ps | 2.83 |  |
| rising | driven | 200 | worst slew +21.67 % (+149.8 ps) at min fresh into c_1p; 18 of 60 figures past 5 % or 2 ps | 3.00 |  |
| falling | driven | 200 | worst slew -11.10 % (-143.0 ps) at min fresh into c_1p; 6 of 60 figures past 5 % or 2 ps | 2.49 |  |
| rising | driven | 250 | worst slew +20.04 % (+140.1 ps) at min aged into c_1p; 12 of 60 figures past 5 % or 2 ps | 3.89 |  |
| falling | driven | 250 | worst slew -9.41 % (-121.2 ps) at min fresh into c_1p; 5 of 60 figures past 5 % or 2 ps | 2.87 |  |
| rising | driven | 300 | worst slew +18.35 % (+128.3 ps) at min aged into c_1p; 12 of 60 figures past 5 % or 2 ps | 4.41 |  |
| falling | driven | 300 | worst slew -7.99 % (-103.0 ps) at min fresh into c_1p; 4 of 60 figures past 5 % or 2 ps | 3.17 |  |
| rising | driven | 400 | worst slew +14.99 % (+104.8 ps) at min aged into c_1p; 7 of 60 figures past 5 % or 2 ps | 5.01 |  |
| falling | driven | 400 | worst slew -5.80 % (-74.7 ps) at min fresh into c_1p; 2 of 60 figures past 5 % or 2 ps | 3.60 |  |
| rising | driven | 500 | worst slew +12.03 % (+84.1 ps) at min aged into c_1p; 9 of 60 figures past 5 % or 2 ps | 5.23 |  |
| falling | driven | 500 | worst slew +5.53 % (+40.5 ps) at max aged into c_3p; 6 of 60 figures past 5 % or 2 ps | 3.89 |  |
| rising | driven | 750 | worst slew +6.83 % (+47.8 ps) at min aged into c_1p; 13 of 60 figures past 5 % or 2 ps | 5.35 |  |
| falling | driven | 750 | worst slew +6.50 % (+47.6 ps) at max aged into c_3p; 14 of 60 figures past 5 % or 2 ps | 4.37 |  |
| rising | driven | 1000 | worst delay -6.67 % (-87.9 ps) at max fresh into r_c; 16 of 60 figures past 5 % or 2 ps | 5.34 |  |
| falling | driven | 1000 | worst slew +6.98 % (+51.1 ps) at max aged into c_3p; 22 of 60 figures past 5 % or 2 ps | 4.46 |  |
