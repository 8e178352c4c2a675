Crossings
=========

Every block bench and ``whole`` ran once at each crossing of the
specification's ranges below, on the extracted core, DAC and bank and
the schematics of the other blocks. The figures are from
the run of make crossings at revision 47bc13b, and this page is written from its logs by
doc/crossings.py. The bank code of ``whole`` is 19 at every crossing.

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
Start-up margin at 185 uA             2.561         2.491         2.534         1.382         1.42          1.437         1.917         1.869       
DAC current, code 0 (uA)              114.1         121           127.2         91.71         73.58         66.2          92.72         89.36       
DAC current, code 31 (uA)             407.9         435.1         458.7         330           265.3         237.7         334.3         321.2       
Largest DAC step (%)                  8.428         8.457         8.475         8.452         8.471         8.44          8.434         8.458       
Largest bank step (fF)                6.684         6.675         6.669         6.669         8.487         8.501         7.579         7.579       
Bank Q, lowest                        136.1         96.23         76.24         126.1         97.94         105.6         94.05         130.7       
Buffer gain                           0.8461        0.8669        0.9044        0.9483        1.086         1.025         0.9866        0.9809      
Buffer current rise (%)               2.214         0.896         0.7427        0.6803        0.5406        1.877         0.6595        0.9397      
Detector trip, sine bench (mV)        175.4         180.3         182.9         181           183.4         177.5         172.4         183.4       
Comparator +1 mV right                1             1             1             1             1             1             1             1           
Comparator -1 mV right                1             1             1             1             1             1             1             1           
Comparator delay (ps)                 3620          1017          654.2         1140          749.2         2048          1610          816.9       
Loop trip (mV)                        180.2         186.8         185.1         188.3         193           188.5         172.5         190.2       
Amplitude at code 0 (mV)              199.7         204.5         212.7         0.002107      0.002327      0.001001      0.5577        0.2031      
Above target at code 0                1             1             1             0             0             0             0             0           
Above target at code 29               1             1             1             1             1             1             1             1           
Step bench: settled code              0             0             0             13            22            24            8             8           
Step bench: amplitude step (%)        11.27         11.59         11.57         8.159         5.891         4.709         8.547         8.935       
Bank code nearest 1500 MHz            30            29            28            25            9             10            19            19          
Its frequency (MHz)                   1499          1500          1500          1500          1502          1502          1500          1499        
Error over half a step                0.532         0.07797       0.1645        0.08766       0.8173        0.5804        0.09101       0.2459      
Whole: frequency at bank 19 (MHz)     1548          1545          1542          1537          1468          1473          1506          1507        
Whole: amplitude before disable (mV)  204           211           220.2         196.4         201.8         193.3         181.4         210         
Whole: amplitude (mV)                 208.6         215.9         225.4         202.4         210.9         201           184.9         213.6       
Whole: tail code                      0             0             0             13            23            24            7             9           
Whole: start-up (ns)                  16.49         15.88         14.61         15.3          13.3          14.61         16.28         14.28       
Whole: settle (cycles)                19            19            19            16            16            19            16            16          
Whole: power (uW)                     283.3         341.4         396           309.5         363.8         269.7         300.7         315.3       
Whole: LO (mV)                        210.4         225.8         241.6         188.3         188.2         169.2         187.9         204.3       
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
