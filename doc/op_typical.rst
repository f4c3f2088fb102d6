Operating point at typical, written by tools/op_table.py. VDS and VDSsat are magnitudes.

================ =========== ========== ======== ====== ========= ========== ======== ====== =========
Device           W/L/ng (um) LP ID (uA) LP gm/ID LP VDS LP VDSsat HL ID (uA) HL gm/ID HL VDS HL VDSsat
================ =========== ========== ======== ====== ========= ========== ======== ====== =========
xcore.xcg.xm1    200/0.13/16 676.8      18.1     0.164  0.142     1329.6     15.0     0.168  0.156    
xcore.xcg.xm2    128/1/16    676.8      10.0     0.254  0.191     1329.6     7.1      0.217  0.241    
xcore.xsw.xm3    160/0.25/16 338.4      19.7     0.475  0.125     664.8      16.1     0.497  0.135    
xcore.xsw.xm4    160/0.25/16 338.4      19.7     0.475  0.125     664.8      16.1     0.497  0.135    
xcore.xld.xsw_p  20/0.13/2   0.0        off      0.307  0.122     314.4      1.0      0.033  0.604    
xcore.xld.xsw_n  20/0.13/2   0.0        off      0.307  0.122     314.4      1.0      0.033  0.604    
xcore.xbuf.xmf_p 40/0.5/4    177.7      13.5     0.704  0.145     177.1      13.5     0.713  0.145    
xcore.xbuf.xmf_n 40/0.5/4    177.7      13.5     0.704  0.145     177.1      13.5     0.713  0.145    
xcore.xbuf.xms_p 30/1/4      177.7      9.6      0.496  0.192     177.1      9.7      0.487  0.192    
xcore.xbuf.xms_n 30/1/4      177.7      9.6      0.496  0.192     177.1      9.7      0.487  0.192    
xbias.xinv_n     1/0.13/1    0.0        off      1.200  0.125     0.0        off      0.000  0.504    
xbias.xinv_p     2/0.13/1    0.0        off      0.000  0.604     0.0        off      1.200  0.124    
xbias.xmref      4/1/1       20.0       10.2     0.409  0.184     20.0       10.2     0.409  0.184    
xbias.xmn_p      4/1/1       22.3       9.8      0.746  0.184     22.3       9.8      0.746  0.184    
xbias.xmp_d      162/0.5/6   22.3       23.8     0.454  0.113     22.3       23.8     0.454  0.113    
xbias.xmp_cg     81/0.5/3    11.1       23.8     0.408  0.113     11.1       23.8     0.408  0.113    
xbias.xmp_sink   297/0.5/11  42.3       24.0     0.795  0.113     42.0       24.0     0.712  0.113    
xbias.xmp_sink2  297/0.5/11  0.0        off      0.000  0.113     41.7       23.9     0.648  0.113    
xbias.xsw_sink   40/0.13/4   0.0        off      0.795  0.122     41.7       16.7     0.064  0.142    
xbias.xrsw       10/0.25/1   11.1       22.9     0.302  0.121     11.1       22.9     0.302  0.121    
xbias.xrm1       12.5/0.13/1 11.1       23.6     0.127  0.130     11.1       23.6     0.127  0.130    
xbias.xrm1s      12.5/0.13/1 42.3       18.1     0.153  0.143     83.7       15.1     0.263  0.153    
xbias.xrm2       8/1/1       42.3       10.0     0.252  0.191     83.7       7.1      0.225  0.241    
================ =========== ========== ======== ====== ========= ========== ======== ====== =========

==================================== ======= =======
Node                                 LP      HL
==================================== ======= =======
RF node (V)                          0.254   0.217  
common node (V)                      0.418   0.384  
load node (V)                        0.893   0.882  
IF output (V)                        0.496   0.487  
vb_cg (V)                            0.737   0.737  
vb_lo (V)                            0.792   0.792  
vb_sink (V)                          0.405   0.488  
supply current (mA)                  1.128   1.821  
load node capacitance at 60 MHz (fF) 281.398 243.609
RF node capacitance at 2.44 GHz (fF) 357.091 457.840
==================================== ======= =======

sylmix_core holds 10 transistors with 84 fingers in all.
