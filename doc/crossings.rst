Crossings
=========

Every block bench and ``whole`` ran once at each crossing of the
specification's ranges below, on the extracted core, DAC and bank and
the schematics of the other blocks. The figures are from
the run of make crossings at revision 4d421ce, and this page is written from its logs by
doc/crossings.py. The bank code of ``whole`` is 16 at every crossing.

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
its run did not print.

====================================  ============  ============  ============  ============  ============  ============  ============  ============
Figure                                ss_cold_bcs   tt_cold_bcs   ff_cold_bcs   ff_hot_low    ff_hot_wcs    ss_hot_wcs    tt_core_high  tt_core_low 
====================================  ============  ============  ============  ============  ============  ============  ============  ============
Start-up margin at 185 uA             2.552         2.483         2.525         1.378         1.415         1.431         1.91          1.863       
DAC current, code 0 (uA)              114.1         121           127.2         91.71         73.58         66.2          92.72         89.36       
DAC current, code 31 (uA)             407.9         435.1         458.7         330           265.3         237.7         334.3         321.2       
Largest DAC step (%)                  8.428         8.457         8.475         8.452         8.471         8.44          8.434         8.458       
Largest bank step (fF)                7.246         7.237         7.23          7.23          9.187         9.2           8.21          8.21        
Bank Q, lowest                        136.8         96.74         76.64         126.7         98.94         99.75         94.8          131.7       
Buffer gain                           0.8461        0.8669        0.9044        0.9483        1.086         1.025         0.9866        0.9809      
Buffer current rise (%)               2.214         0.896         0.7427        0.6803        0.5406        1.877         0.6595        0.9397      
Detector trip, sine bench (mV)        175.4         180.3         182.9         181           183.4         177.5         172.4         183.4       
Comparator +1 mV right                1             1             1             1             1             1             1             1           
Comparator -1 mV right                1             1             1             1             1             1             1             1           
Comparator delay (ps)                 3620          1017          654.2         1140          749.2         2048          1610          816.9       
Loop trip (mV)                        180.2         186.8         185.1         188.3         193           188.5         172.5         190.2       
Amplitude at code 0 (mV)              192.2         197.1         205.2         0.002058      0.002206      0.0009599     0.1643        0.06386     
Above target at code 0                1             1             1             0             0             0             0             0           
Above target at code 29               1             1             1             1             1             1             1             1           
Step bench: settled code              0             0             0             14            23            24            8             8           
Step bench: amplitude step (%)        11.35         11.7          11.67         7.432         5.517         4.793         8.682         9.069       
Bank code nearest 1500 MHz            24            24            23            20            6             7             15            14          
Its frequency (MHz)                   1502          1498          1499          1499          1498          1497          1498          1502        
Error over half a step                0.612         0.6515        0.5478        0.5875        0.6439        0.879         0.9905        0.7133      
Whole: frequency at bank 16 (MHz)     1540          1537          1535          1530          1461          1466          1500          1500        
Whole: amplitude before disable (mV)  200.7         206.3         214.4         205.3         205.3         189.5         192.1         205.3       
Whole: amplitude (mV)                 203.8         209.7         218           205.8         206.3         190.4         192.3         205.5       
Whole: tail code                      0             0             0             14            24            24            8             9           
Whole: start-up (ns)                  17.87         17.91         16.63         16.68         17.47         18.78         17.69         17.02       
Whole: settle (cycles)                19            19            19            19            19            19            19            16          
Whole: power (uW)                     281.9         339.8         394.1         310.7         361.1         264.1         304.7         312.1       
Whole: LO (mV)                        206.2         220.4         235.2         188.1         182.6         161.1         191.5         197.9       
====================================  ============  ============  ============  ============  ============  ============  ============  ============

3. Failures
-----------

The runs reported the failures below.

- ss_cold_bcs: row code0_below_trip, missed on the schematic: 1 (at most 0) at ss_cold_bcs
- range ss_cold_bcs: run failed
- tt_cold_bcs: row code0_below_trip, missed on the schematic: 1 (at most 0) at tt_cold_bcs
- range tt_cold_bcs: run failed
- ff_cold_bcs: row code0_below_trip, missed on the schematic: 1 (at most 0) at ff_cold_bcs
- range ff_cold_bcs: run failed
