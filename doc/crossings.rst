Crossings
=========

Every block bench and ``whole`` ran once at each crossing of the
specification's ranges below, on the extracted core, DAC and bank and
the schematics of the other blocks. The figures are from
the run of make crossings at revision 896c5a9, and this page is written from its logs by
doc/crossings.py. ``whole`` runs at the bank code that the model's
frequency part picks in the same run.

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
Buffer gain                            0.84611       0.8669        0.90443       0.94825       1.0864        1.0246        0.9866        0.98092     
Buffer current rise (%)                2.2138        0.89603       0.7427        0.68033       0.54056       1.8771        0.65955       0.93975     
Detector trip, sine bench (mV)         175.4         180.34        182.92        180.96        183.43        177.53        172.4         183.4       
Comparator +1 mV right                 1             1             1             1             1             1             1             1           
Comparator -1 mV right                 1             1             1             1             1             1             1             1           
Comparator delay (ps)                  3620.5        1016.6        654.2         1140.4        749.2         2048.2        1609.5        816.9       
Loop trip (mV)                         180.17        186.8         185.09        188.3         193           188.51        172.51        190.15      
Amplitude at code 0 (mV)               192.17        197.05        205.22        0.002058      0.0022057     0.00095987    0.16433       0.063863    
Above target at code 0                 1             1             1             0             0             0             0             0           
Above target at code 29                1             1             1             1             1             1             1             1           
Step bench: settled code               0             0             0             14            23            24            8             8           
Step bench: amplitude step (%)         11.354        11.698        11.671        7.4318        5.5171        4.793         8.6823        9.069       
Tuning bench, tail code 14: bank code  24            24            23            20            6             7             15            14          
Tuning bench: frequency (MHz)          1501.5        1498.4        1498.8        1498.6        1498.1        1497.4        1497.5        1501.8      
Tuning bench: error over half a step   0.61204       0.65155       0.54778       0.58748       0.64385       0.87898       0.99052       0.71332     
Model: bank code                       25            24            23            22            9             10            16            16          
Model: frequency (MHz)                 1499.3        1500          1501.4        1501.8        1497.5        1497.5        1499.8        1499.8      
Model: error over half a step          0.303         0.007         0.575         0.746         0.832         0.821         0.084         0.06        
Model: calibrated code                 0             0             0             14            21            23            9             9           
Model: amplitude error (%)             1.66          1.62          1.95          0.71          0.81          0.7           0.64          1.1         
Model: phase noise, estimate (dBc/Hz)  -111.25       -111.63       -112.01       -108.62       -108.45       -108.55       -110.32       -110.42     
Whole: bank code, model's              25            24            23            22            9             10            16            16          
Whole: model's frequency (MHz)         1499.3        1500          1501.4        1501.8        1497.5        1497.5        1499.8        1499.8      
Whole: frequency (MHz)                 1497.4        1499.5        1501.3        1500.7        1499.4        1498.6        1499.6        1499.6      
Whole: amplitude before disable (mV)   184.69        192.82        203.76        193.26        200.28        193.71        192.02        205.12      
Whole: amplitude (mV)                  190.79        199.67        210.82        194           201.52        194.73        192.39        205.6       
Whole: tail code                       0             0             0             14            22            23            8             9           
Whole: start-up (ns)                   19.06         19.03         17.67         18.34         16.36         17.03         17.69         17.02       
Whole: settle (cycles)                 18            18            18            18            18            15            18            15          
Whole: power (uW)                      281.07        339.58        393.95        310.45        350.22        260.21        304.73        312.06      
Whole: LO (mV)                         200.58        216.6         233.31        183.31        175.06        159.32        191.58        197.91      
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
