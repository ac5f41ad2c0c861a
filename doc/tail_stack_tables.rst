.. Written by studies/tail_stack.py. Rebuild with make tail-stack.

Candidate stacks
----------------

Each stack is swept alone with its gate at the VBN that an ideal replica loop sets for it in the latch's
series stack (data 18/0.13 um in 12 fingers, clock 30/0.13 um in 20 fingers, clock high level at 5/6 VDD).

=====================  =================  =======  ============  ========  ==========  ===========
Stack                  Point              VBN (V)  r_out (kOhm)  Knee (V)  V_tail (V)  Margin (mV)
=====================  =================  =======  ============  ========  ==========  ===========
8.1/0.5 alone          tt, 25 C, 1.2 V    0.578    18.1          0.239     0.407       168
8.1/0.5 alone          ss, 125 C, 1.08 V  0.612    22.6          0.279     0.324       45
8.1/0.5 alone          ss, -55 C, 1.08 V  0.622    18.1          0.199     0.244       45
8.1/0.13 over 8.1/0.5  tt, 25 C, 1.2 V    0.745    18.3          0.249     0.407       158
8.1/0.13 over 8.1/0.5  ss, 125 C, 1.08 V  0.777    22.4          0.269     0.324       55
8.1/0.13 over 8.1/0.5  ss, -55 C, 1.08 V  0.788    20.0          0.222     0.245       23
24/0.13 over 8.1/0.5   tt, 25 C, 1.2 V    0.677    19.0          0.215     0.407       191
24/0.13 over 8.1/0.5   ss, 125 C, 1.08 V  0.708    24.2          0.240     0.324       84
24/0.13 over 8.1/0.5   ss, -55 C, 1.08 V  0.721    20.8          0.186     0.244       58
48/0.13 over 8.1/0.5   tt, 25 C, 1.2 V    0.650    21.0          0.206     0.407       201
48/0.13 over 8.1/0.5   ss, 125 C, 1.08 V  0.681    27.8          0.233     0.324       91
48/0.13 over 8.1/0.5   ss, -55 C, 1.08 V  0.695    22.3          0.172     0.244       73
24/0.13 over 12/0.5    tt, 25 C, 1.2 V    0.639    14.9          0.209     0.407       198
24/0.13 over 12/0.5    ss, 125 C, 1.08 V  0.660    18.8          0.227     0.324       97
24/0.13 over 12/0.5    ss, -55 C, 1.08 V  0.696    16.3          0.187     0.244       57
=====================  =================  =======  ============  ========  ==========  ===========

Headroom at every PVT point
---------------------------

The chosen stack is 24/0.13 over 8.1/0.5 um. V_tail and the clock pair's VDS come from the replica in the extracted
eph_cmlbias, the knee and r_out from the stack swept alone at that VBN. A point is met when the margin is at
least 50 mV and the clock pair has at least 0.15 V across it.

======  ========  =======  =======  ==========  ========  ===========  =============  ============  ===============
Corner  Temp (C)  VDD (V)  VBN (V)  V_tail (V)  Knee (V)  Margin (mV)  Clock VDS (V)  r_out (kOhm)  Verdict
======  ========  =======  =======  ==========  ========  ===========  =============  ============  ===============
tt      -55       1.08     0.673    0.286       0.193     94           0.149          18.5          clock VDS short
tt      -55       1.2      0.684    0.371       0.196     175          0.164          17.8          met
tt      -55       1.32     0.696    0.456       0.199     257          0.179          17.1          met
tt      25        1.08     0.662    0.323       0.211     112          0.148          19.8          clock VDS short
tt      25        1.2      0.677    0.407       0.216     191          0.162          19.0          met
tt      25        1.32     0.692    0.491       0.220     271          0.177          18.3          met
tt      125       1.08     0.658    0.371       0.248     123          0.144          22.5          clock VDS short
tt      125       1.2      0.679    0.454       0.255     198          0.158          21.3          met
tt      125       1.32     0.700    0.537       0.263     273          0.171          20.2          met
ss      -55       1.08     0.716    0.247       0.185     62           0.151          21.2          met
ss      -55       1.2      0.727    0.332       0.188     144          0.167          20.4          met
ss      -55       1.32     0.738    0.418       0.191     226          0.182          19.6          met
ss      25        1.08     0.707    0.280       0.202     77           0.151          22.2          met
ss      25        1.2      0.721    0.364       0.207     157          0.166          21.3          met
ss      25        1.32     0.735    0.449       0.211     238          0.181          20.6          met
ss      125       1.08     0.702    0.326       0.238     89           0.148          24.6          clock VDS short
ss      125       1.2      0.721    0.409       0.244     165          0.162          23.4          met
ss      125       1.32     0.739    0.494       0.251     242          0.176          22.4          met
======  ========  =======  =======  ==========  ========  ===========  =============  ============  ===============

The least margin is 62 mV, at ss -55 1.08.
