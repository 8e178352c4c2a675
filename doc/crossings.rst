Crossings
=========

Every block bench and ``whole`` ran once at each crossing of the
specification's ranges below, on the six extracted blocks. The figures
are from the run of make crossings on revision 97bf41d with the detector
bench of revision 3bdec7c, and the comparator bench of 3bdec7c run at
each crossing by signoff sim, and this page is written from its logs by
doc/crossings.py. ``whole`` runs at the bank code that the model's
frequency part picks in the same run. signoff sim words a row of this
configuration, whose kind is models, as met or missed 'on the
schematic'; the cells it simulated were the extracted netlists of the
six blocks (their run folders' cells.spice).

1. Crossings
------------

The crossings are defined in signoff/crossings.toml and listed below.

================  =======  ======  =========  ========  ========
Crossing          Process  Temp C  vdd, vddh  rsil      cap_cmim
================  =======  ======  =========  ========  ========
ss_cold_bcs       ss       -20     0.72, 1.08 bcs       bcs
tt_cold_bcs       tt       -20     0.8, 1.2   bcs       bcs
ff_cold_bcs       ff       -20     0.88, 1.32 bcs       bcs
ff_hot_low        ff       85      0.72, 1.08 bcs       bcs
ff_hot_wcs        ff       85      0.88, 1.32 wcs       wcs
ss_hot_wcs        ss       85      0.72, 1.08 wcs       wcs
tt_core_high      tt       27      0.88, 1.08 typical   typical
tt_core_low       tt       27      0.72, 1.32 typical   typical
================  =======  ======  =========  ========  ========

2. Figures
----------

The figures of each crossing are given below. A dash marks a figure that
its run did not print. The tuning bench holds the tail at code 14; the
model fits its tank at the tail code that it predicts, so the two part
where the search ends far from code 14, at -20 C and at 85 C with
wcs passives.

=====================================  ============  ============  ============  ============  ============  ============  ============  ============
Figure                                 ss_cold_bcs   tt_cold_bcs   ff_cold_bcs   ff_hot_low    ff_hot_wcs    ss_hot_wcs    tt_core_high  tt_core_low 
=====================================  ============  ============  ============  ============  ============  ============  ============  ============
Start-up margin at 185 uA              2.552         2.4826        2.5253        1.3782        1.415         1.431         1.9101        1.8634      
DAC current, code 0 (uA)               114.08        120.96        127.21        91.708        73.578        66.199        92.717        89.364      
DAC current, code 31 (uA)              407.91        435.12        458.67        329.99        265.32        237.73        334.26        321.16      
Largest DAC step (%)                   8.4276        8.4566        8.4747        8.4518        8.4706        8.4404        8.4344        8.4582      
Largest bank step (fF)                 7.2463        7.2365        7.2303        7.2302        9.1867        9.2005        8.2096        8.2102      
Bank Q, lowest                         136.83        96.737        76.636        126.73        98.939        99.746        94.797        131.74      
Buffer gain                            1.0986        1.1427        1.1858        0.98572       0.92468       0.86177       1.0355        1.0305      
Buffer current rise (%)                4.2428        0.75492       0.60044       0.6387        0.61495       1.2363        0.629         0.90611     
Detector trip, sine bench (mV)         175.91        180.86        183.43        181.63        183.01        177.05        172.39        183.41      
Comparator +1 mV right                 1             1             1             1             1             1             1             1           
Comparator -1 mV right                 0             1             1             1             1             1             1             1           
Comparator delay (ps)                  50000         3097.3        2262          3636.8        2325.3        8084.8        6234.1        2697.2      
Loop trip (mV)                         178.38        183.87        189.38        188.57        197.55        190.25        174.69        193.15      
Amplitude at code 0 (mV)               190.1         195.25        203.62        0.002286      0.0036876     0.00094882    0.13971       0.05195     
Above target at code 0                 1             1             1             0             0             0             0             0           
Above target at code 29                1             1             1             1             1             1             1             1           
Step bench: settled code               0             0             0             14            23            25            9             9           
Step bench: amplitude step (%)         11.405        11.747        11.722        7.4064        5.546         4.6865        7.7388        8.1342      
Tuning bench, tail code 14: bank code  23            23            22            19            5             6             14            14          
Tuning bench: frequency (MHz)          1501.8        1498.9        1500.1        1499.8        1500.4        1499.4        1499.2        1498.2      
Tuning bench: error over half a step   0.8093        0.47097       0.026716      0.090208      0.12255       0.21695       0.29246       0.68809     
Model: bank code                       25            24            24            23            9             10            16            16          
Model: frequency (MHz)                 1500.1        1502.1        1498.8        1498          1498.1        1497.8        1500.6        1500.4      
Model: error over half a step          0.021         0.89          0.504         0.87          0.611         0.721         0.24          0.159       
Model: calibrated code                 0             0             0             15            22            23            9             9           
Model: amplitude error (%)             1.38          1.66          1.77          1.32          1.23          1.07          0.86          1.5         
Model: phase noise, estimate (dBc/Hz)  -111.21       -111.58       -111.92       -109          -108.77       -108.5        -110.26       -110.36     
Whole: bank code, model's              25            24            24            23            9             10            16            16          
Whole: model's frequency (MHz)         1500.1        1502.1        1498.8        1498          1498.1        1497.8        1500.6        1500.4      
Whole: frequency (MHz)                 1498.6        1500.8        1498.7        1498.1        1500.6        1499.5        1500.9        1500.7      
Whole: amplitude before disable (mV)   182.66        190.66        199.99        202.76        198.59        191.91        190.6         203.42      
Whole: amplitude (mV)                  189.19        198.02        207.58        203.63        199.99        193.07        191.06        203.87      
Whole: tail code                       0             0             0             15            22            23            8             9           
Whole: start-up (ns)                   19.77         19.07         18.43         17.76         16.4          17.75         17.73         17.06       
Whole: settle (cycles)                 18            18            18            15            18            15            18            15          
Whole: power (uW)                      280.97        339.53        393.87        316.19        350.22        260.13        304.71        312         
Whole: LO (mV)                         204.63        221.08        237.54        193.87        176.53        160.54        194.27        200.49      
=====================================  ============  ============  ============  ============  ============  ============  ============  ============

3. Failures
-----------

The runs reported the failures below. A missed row makes its
bench's run fail, so the failed run follows the row it missed.

- ss_cold_bcs: row code0_below_trip, missed on the schematic: 1 (at most 0) at ss_cold_bcs
- range ss_cold_bcs: run failed
- tt_cold_bcs: row code0_below_trip, missed on the schematic: 1 (at most 0) at tt_cold_bcs
- range tt_cold_bcs: run failed
- ff_cold_bcs: row code0_below_trip, missed on the schematic: 1 (at most 0) at ff_cold_bcs
- range ff_cold_bcs: run failed

.. include:: crossings_fll.rst
