Operating point at slow_hot, written by tools/op_table.py. VDS and VDSsat are magnitudes.

================ =========== ========== ======== ====== ========= ========== ======== ====== =========
Device           W/L/ng (um) LP ID (uA) LP gm/ID LP VDS LP VDSsat HL ID (uA) HL gm/ID HL VDS HL VDSsat
================ =========== ========== ======== ====== ========= ========== ======== ====== =========
xcore.xcg.xm1    200/0.13/16 630.5      17.5     0.196  0.149     1241.6     14.6     0.198  0.162    
xcore.xcg.xm2    96/0.2/16   630.5      13.0     0.291  0.165     1241.6     10.2     0.252  0.192    
xcore.xsw.xm3    160/0.25/16 315.3      17.7     0.209  0.144     620.8      14.6     0.229  0.157    
xcore.xsw.xm4    160/0.25/16 315.3      17.7     0.209  0.144     620.8      14.6     0.229  0.157    
xcore.xsw.xdum   20/0.25/2   0.0        off      0.486  0.129     0.0        off      0.450  0.129    
xcore.xld.xsw_p  20/0.13/2   0.0        off      0.385  0.135     292.4      1.4      0.044  0.494    
xcore.xld.xsw_n  20/0.13/2   0.0        off      0.385  0.135     292.4      1.4      0.044  0.494    
xcore.xbuf.xmf_p 120/0.5/12  166.3      16.8     0.707  0.141     165.5      16.8     0.721  0.140    
xcore.xbuf.xmf_n 120/0.5/12  166.3      16.8     0.707  0.141     165.5      16.8     0.721  0.140    
xcore.xbuf.xms_p 30/1/4      166.3      8.2      0.373  0.225     165.5      8.2      0.359  0.225    
xcore.xbuf.xms_n 30/1/4      166.3      8.2      0.373  0.225     165.5      8.2      0.359  0.225    
xbias.xinv_n     1/0.13/1    0.0        off      1.080  0.134     0.0        off      0.000  0.407    
xbias.xinv_p     2/0.13/1    0.0        off      0.000  0.497     0.0        off      1.080  0.137    
xbias.xmref      4/1/1       20.0       8.5      0.442  0.216     20.0       8.5      0.442  0.216    
xbias.xmn_p      4/1/1       21.1       8.4      0.623  0.216     21.1       8.4      0.623  0.216    
xbias.xmp_d      162/0.5/6   21.1       20.6     0.457  0.132     21.1       20.6     0.457  0.132    
xbias.xmp_cg     81/0.5/3    10.1       20.3     0.182  0.132     10.1       20.3     0.182  0.132    
xbias.xmp_sink   297/0.5/11  39.3       20.7     0.618  0.132     39.1       20.7     0.556  0.132    
xbias.xmp_sink2  297/0.5/11  0.0        off      0.000  0.132     38.9       20.6     0.507  0.132    
xbias.xsw_sink   40/0.13/4   0.0        off      0.618  0.135     38.9       14.1     0.048  0.158    
xbias.xrsw       10/0.25/1   10.1       20.6     0.267  0.136     10.1       20.6     0.267  0.136    
xbias.xrm1       12.5/0.13/1 10.1       22.6     0.173  0.138     10.1       22.6     0.173  0.138    
xbias.xrm1s      12.5/0.13/1 39.3       17.5     0.174  0.149     78.1       14.6     0.266  0.159    
xbias.xrm2       6/0.2/1     39.3       13.0     0.288  0.165     78.1       10.2     0.258  0.192    
================ =========== ========== ======== ====== ========= ========== ======== ====== =========

==================================== ======= =======
Node                                 LP      HL
==================================== ======= =======
RF node (V)                          0.291   0.252  
common node (V)                      0.486   0.450  
load node (V)                        0.695   0.679  
IF output (V)                        0.373   0.359  
vb_cg (V)                            0.790   0.790  
vb_lo (V)                            0.898   0.898  
vb_sink (V)                          0.462   0.524  
supply current (mA)                  1.054   1.702  
load node capacitance at 60 MHz (fF) 340.209 278.087
RF node capacitance at 2.44 GHz (fF) 305.927 340.899
==================================== ======= =======

sylmix_core holds 11 transistors with 102 fingers in all.
