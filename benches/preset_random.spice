* Preset contents: random
* Written by benches/make_benches.py; edit the script, not this file.

* word 0: 3CFD
.ic v(xmacro.xarray.xword0_xcell0_d)={1*vdd} v(xmacro.xarray.xword0_xcell0_db)={0*vdd} v(xmacro.xarray.xword0_xcell1_d)={0*vdd} v(xmacro.xarray.xword0_xcell1_db)={1*vdd} v(xmacro.xarray.xword0_xcell2_d)={1*vdd} v(xmacro.xarray.xword0_xcell2_db)={0*vdd} v(xmacro.xarray.xword0_xcell3_d)={1*vdd} v(xmacro.xarray.xword0_xcell3_db)={0*vdd}
.ic v(xmacro.xarray.xword0_xcell4_d)={1*vdd} v(xmacro.xarray.xword0_xcell4_db)={0*vdd} v(xmacro.xarray.xword0_xcell5_d)={1*vdd} v(xmacro.xarray.xword0_xcell5_db)={0*vdd} v(xmacro.xarray.xword0_xcell6_d)={1*vdd} v(xmacro.xarray.xword0_xcell6_db)={0*vdd} v(xmacro.xarray.xword0_xcell7_d)={1*vdd} v(xmacro.xarray.xword0_xcell7_db)={0*vdd}
.ic v(xmacro.xarray.xword0_xcell8_d)={0*vdd} v(xmacro.xarray.xword0_xcell8_db)={1*vdd} v(xmacro.xarray.xword0_xcell9_d)={0*vdd} v(xmacro.xarray.xword0_xcell9_db)={1*vdd} v(xmacro.xarray.xword0_xcell10_d)={1*vdd} v(xmacro.xarray.xword0_xcell10_db)={0*vdd} v(xmacro.xarray.xword0_xcell11_d)={1*vdd} v(xmacro.xarray.xword0_xcell11_db)={0*vdd}
.ic v(xmacro.xarray.xword0_xcell12_d)={1*vdd} v(xmacro.xarray.xword0_xcell12_db)={0*vdd} v(xmacro.xarray.xword0_xcell13_d)={1*vdd} v(xmacro.xarray.xword0_xcell13_db)={0*vdd} v(xmacro.xarray.xword0_xcell14_d)={0*vdd} v(xmacro.xarray.xword0_xcell14_db)={1*vdd} v(xmacro.xarray.xword0_xcell15_d)={0*vdd} v(xmacro.xarray.xword0_xcell15_db)={1*vdd}
* word 1: A393
.ic v(xmacro.xarray.xword1_xcell0_d)={1*vdd} v(xmacro.xarray.xword1_xcell0_db)={0*vdd} v(xmacro.xarray.xword1_xcell1_d)={1*vdd} v(xmacro.xarray.xword1_xcell1_db)={0*vdd} v(xmacro.xarray.xword1_xcell2_d)={0*vdd} v(xmacro.xarray.xword1_xcell2_db)={1*vdd} v(xmacro.xarray.xword1_xcell3_d)={0*vdd} v(xmacro.xarray.xword1_xcell3_db)={1*vdd}
.ic v(xmacro.xarray.xword1_xcell4_d)={1*vdd} v(xmacro.xarray.xword1_xcell4_db)={0*vdd} v(xmacro.xarray.xword1_xcell5_d)={0*vdd} v(xmacro.xarray.xword1_xcell5_db)={1*vdd} v(xmacro.xarray.xword1_xcell6_d)={0*vdd} v(xmacro.xarray.xword1_xcell6_db)={1*vdd} v(xmacro.xarray.xword1_xcell7_d)={1*vdd} v(xmacro.xarray.xword1_xcell7_db)={0*vdd}
.ic v(xmacro.xarray.xword1_xcell8_d)={1*vdd} v(xmacro.xarray.xword1_xcell8_db)={0*vdd} v(xmacro.xarray.xword1_xcell9_d)={1*vdd} v(xmacro.xarray.xword1_xcell9_db)={0*vdd} v(xmacro.xarray.xword1_xcell10_d)={0*vdd} v(xmacro.xarray.xword1_xcell10_db)={1*vdd} v(xmacro.xarray.xword1_xcell11_d)={0*vdd} v(xmacro.xarray.xword1_xcell11_db)={1*vdd}
.ic v(xmacro.xarray.xword1_xcell12_d)={0*vdd} v(xmacro.xarray.xword1_xcell12_db)={1*vdd} v(xmacro.xarray.xword1_xcell13_d)={1*vdd} v(xmacro.xarray.xword1_xcell13_db)={0*vdd} v(xmacro.xarray.xword1_xcell14_d)={0*vdd} v(xmacro.xarray.xword1_xcell14_db)={1*vdd} v(xmacro.xarray.xword1_xcell15_d)={1*vdd} v(xmacro.xarray.xword1_xcell15_db)={0*vdd}
* word 2: 348C
.ic v(xmacro.xarray.xword2_xcell0_d)={0*vdd} v(xmacro.xarray.xword2_xcell0_db)={1*vdd} v(xmacro.xarray.xword2_xcell1_d)={0*vdd} v(xmacro.xarray.xword2_xcell1_db)={1*vdd} v(xmacro.xarray.xword2_xcell2_d)={1*vdd} v(xmacro.xarray.xword2_xcell2_db)={0*vdd} v(xmacro.xarray.xword2_xcell3_d)={1*vdd} v(xmacro.xarray.xword2_xcell3_db)={0*vdd}
.ic v(xmacro.xarray.xword2_xcell4_d)={0*vdd} v(xmacro.xarray.xword2_xcell4_db)={1*vdd} v(xmacro.xarray.xword2_xcell5_d)={0*vdd} v(xmacro.xarray.xword2_xcell5_db)={1*vdd} v(xmacro.xarray.xword2_xcell6_d)={0*vdd} v(xmacro.xarray.xword2_xcell6_db)={1*vdd} v(xmacro.xarray.xword2_xcell7_d)={1*vdd} v(xmacro.xarray.xword2_xcell7_db)={0*vdd}
.ic v(xmacro.xarray.xword2_xcell8_d)={0*vdd} v(xmacro.xarray.xword2_xcell8_db)={1*vdd} v(xmacro.xarray.xword2_xcell9_d)={0*vdd} v(xmacro.xarray.xword2_xcell9_db)={1*vdd} v(xmacro.xarray.xword2_xcell10_d)={1*vdd} v(xmacro.xarray.xword2_xcell10_db)={0*vdd} v(xmacro.xarray.xword2_xcell11_d)={0*vdd} v(xmacro.xarray.xword2_xcell11_db)={1*vdd}
.ic v(xmacro.xarray.xword2_xcell12_d)={1*vdd} v(xmacro.xarray.xword2_xcell12_db)={0*vdd} v(xmacro.xarray.xword2_xcell13_d)={1*vdd} v(xmacro.xarray.xword2_xcell13_db)={0*vdd} v(xmacro.xarray.xword2_xcell14_d)={0*vdd} v(xmacro.xarray.xword2_xcell14_db)={1*vdd} v(xmacro.xarray.xword2_xcell15_d)={0*vdd} v(xmacro.xarray.xword2_xcell15_db)={1*vdd}
* word 3: 7252
.ic v(xmacro.xarray.xword3_xcell0_d)={0*vdd} v(xmacro.xarray.xword3_xcell0_db)={1*vdd} v(xmacro.xarray.xword3_xcell1_d)={1*vdd} v(xmacro.xarray.xword3_xcell1_db)={0*vdd} v(xmacro.xarray.xword3_xcell2_d)={0*vdd} v(xmacro.xarray.xword3_xcell2_db)={1*vdd} v(xmacro.xarray.xword3_xcell3_d)={0*vdd} v(xmacro.xarray.xword3_xcell3_db)={1*vdd}
.ic v(xmacro.xarray.xword3_xcell4_d)={1*vdd} v(xmacro.xarray.xword3_xcell4_db)={0*vdd} v(xmacro.xarray.xword3_xcell5_d)={0*vdd} v(xmacro.xarray.xword3_xcell5_db)={1*vdd} v(xmacro.xarray.xword3_xcell6_d)={1*vdd} v(xmacro.xarray.xword3_xcell6_db)={0*vdd} v(xmacro.xarray.xword3_xcell7_d)={0*vdd} v(xmacro.xarray.xword3_xcell7_db)={1*vdd}
.ic v(xmacro.xarray.xword3_xcell8_d)={0*vdd} v(xmacro.xarray.xword3_xcell8_db)={1*vdd} v(xmacro.xarray.xword3_xcell9_d)={1*vdd} v(xmacro.xarray.xword3_xcell9_db)={0*vdd} v(xmacro.xarray.xword3_xcell10_d)={0*vdd} v(xmacro.xarray.xword3_xcell10_db)={1*vdd} v(xmacro.xarray.xword3_xcell11_d)={0*vdd} v(xmacro.xarray.xword3_xcell11_db)={1*vdd}
.ic v(xmacro.xarray.xword3_xcell12_d)={1*vdd} v(xmacro.xarray.xword3_xcell12_db)={0*vdd} v(xmacro.xarray.xword3_xcell13_d)={1*vdd} v(xmacro.xarray.xword3_xcell13_db)={0*vdd} v(xmacro.xarray.xword3_xcell14_d)={1*vdd} v(xmacro.xarray.xword3_xcell14_db)={0*vdd} v(xmacro.xarray.xword3_xcell15_d)={0*vdd} v(xmacro.xarray.xword3_xcell15_db)={1*vdd}
* word 4: D75A
.ic v(xmacro.xarray.xword4_xcell0_d)={0*vdd} v(xmacro.xarray.xword4_xcell0_db)={1*vdd} v(xmacro.xarray.xword4_xcell1_d)={1*vdd} v(xmacro.xarray.xword4_xcell1_db)={0*vdd} v(xmacro.xarray.xword4_xcell2_d)={0*vdd} v(xmacro.xarray.xword4_xcell2_db)={1*vdd} v(xmacro.xarray.xword4_xcell3_d)={1*vdd} v(xmacro.xarray.xword4_xcell3_db)={0*vdd}
.ic v(xmacro.xarray.xword4_xcell4_d)={1*vdd} v(xmacro.xarray.xword4_xcell4_db)={0*vdd} v(xmacro.xarray.xword4_xcell5_d)={0*vdd} v(xmacro.xarray.xword4_xcell5_db)={1*vdd} v(xmacro.xarray.xword4_xcell6_d)={1*vdd} v(xmacro.xarray.xword4_xcell6_db)={0*vdd} v(xmacro.xarray.xword4_xcell7_d)={0*vdd} v(xmacro.xarray.xword4_xcell7_db)={1*vdd}
.ic v(xmacro.xarray.xword4_xcell8_d)={1*vdd} v(xmacro.xarray.xword4_xcell8_db)={0*vdd} v(xmacro.xarray.xword4_xcell9_d)={1*vdd} v(xmacro.xarray.xword4_xcell9_db)={0*vdd} v(xmacro.xarray.xword4_xcell10_d)={1*vdd} v(xmacro.xarray.xword4_xcell10_db)={0*vdd} v(xmacro.xarray.xword4_xcell11_d)={0*vdd} v(xmacro.xarray.xword4_xcell11_db)={1*vdd}
.ic v(xmacro.xarray.xword4_xcell12_d)={1*vdd} v(xmacro.xarray.xword4_xcell12_db)={0*vdd} v(xmacro.xarray.xword4_xcell13_d)={0*vdd} v(xmacro.xarray.xword4_xcell13_db)={1*vdd} v(xmacro.xarray.xword4_xcell14_d)={1*vdd} v(xmacro.xarray.xword4_xcell14_db)={0*vdd} v(xmacro.xarray.xword4_xcell15_d)={1*vdd} v(xmacro.xarray.xword4_xcell15_db)={0*vdd}
* word 5: FB57
.ic v(xmacro.xarray.xword5_xcell0_d)={1*vdd} v(xmacro.xarray.xword5_xcell0_db)={0*vdd} v(xmacro.xarray.xword5_xcell1_d)={1*vdd} v(xmacro.xarray.xword5_xcell1_db)={0*vdd} v(xmacro.xarray.xword5_xcell2_d)={1*vdd} v(xmacro.xarray.xword5_xcell2_db)={0*vdd} v(xmacro.xarray.xword5_xcell3_d)={0*vdd} v(xmacro.xarray.xword5_xcell3_db)={1*vdd}
.ic v(xmacro.xarray.xword5_xcell4_d)={1*vdd} v(xmacro.xarray.xword5_xcell4_db)={0*vdd} v(xmacro.xarray.xword5_xcell5_d)={0*vdd} v(xmacro.xarray.xword5_xcell5_db)={1*vdd} v(xmacro.xarray.xword5_xcell6_d)={1*vdd} v(xmacro.xarray.xword5_xcell6_db)={0*vdd} v(xmacro.xarray.xword5_xcell7_d)={0*vdd} v(xmacro.xarray.xword5_xcell7_db)={1*vdd}
.ic v(xmacro.xarray.xword5_xcell8_d)={1*vdd} v(xmacro.xarray.xword5_xcell8_db)={0*vdd} v(xmacro.xarray.xword5_xcell9_d)={1*vdd} v(xmacro.xarray.xword5_xcell9_db)={0*vdd} v(xmacro.xarray.xword5_xcell10_d)={0*vdd} v(xmacro.xarray.xword5_xcell10_db)={1*vdd} v(xmacro.xarray.xword5_xcell11_d)={1*vdd} v(xmacro.xarray.xword5_xcell11_db)={0*vdd}
.ic v(xmacro.xarray.xword5_xcell12_d)={1*vdd} v(xmacro.xarray.xword5_xcell12_db)={0*vdd} v(xmacro.xarray.xword5_xcell13_d)={1*vdd} v(xmacro.xarray.xword5_xcell13_db)={0*vdd} v(xmacro.xarray.xword5_xcell14_d)={1*vdd} v(xmacro.xarray.xword5_xcell14_db)={0*vdd} v(xmacro.xarray.xword5_xcell15_d)={1*vdd} v(xmacro.xarray.xword5_xcell15_db)={0*vdd}
* word 6: E1D7
.ic v(xmacro.xarray.xword6_xcell0_d)={1*vdd} v(xmacro.xarray.xword6_xcell0_db)={0*vdd} v(xmacro.xarray.xword6_xcell1_d)={1*vdd} v(xmacro.xarray.xword6_xcell1_db)={0*vdd} v(xmacro.xarray.xword6_xcell2_d)={1*vdd} v(xmacro.xarray.xword6_xcell2_db)={0*vdd} v(xmacro.xarray.xword6_xcell3_d)={0*vdd} v(xmacro.xarray.xword6_xcell3_db)={1*vdd}
.ic v(xmacro.xarray.xword6_xcell4_d)={1*vdd} v(xmacro.xarray.xword6_xcell4_db)={0*vdd} v(xmacro.xarray.xword6_xcell5_d)={0*vdd} v(xmacro.xarray.xword6_xcell5_db)={1*vdd} v(xmacro.xarray.xword6_xcell6_d)={1*vdd} v(xmacro.xarray.xword6_xcell6_db)={0*vdd} v(xmacro.xarray.xword6_xcell7_d)={1*vdd} v(xmacro.xarray.xword6_xcell7_db)={0*vdd}
.ic v(xmacro.xarray.xword6_xcell8_d)={1*vdd} v(xmacro.xarray.xword6_xcell8_db)={0*vdd} v(xmacro.xarray.xword6_xcell9_d)={0*vdd} v(xmacro.xarray.xword6_xcell9_db)={1*vdd} v(xmacro.xarray.xword6_xcell10_d)={0*vdd} v(xmacro.xarray.xword6_xcell10_db)={1*vdd} v(xmacro.xarray.xword6_xcell11_d)={0*vdd} v(xmacro.xarray.xword6_xcell11_db)={1*vdd}
.ic v(xmacro.xarray.xword6_xcell12_d)={0*vdd} v(xmacro.xarray.xword6_xcell12_db)={1*vdd} v(xmacro.xarray.xword6_xcell13_d)={1*vdd} v(xmacro.xarray.xword6_xcell13_db)={0*vdd} v(xmacro.xarray.xword6_xcell14_d)={1*vdd} v(xmacro.xarray.xword6_xcell14_db)={0*vdd} v(xmacro.xarray.xword6_xcell15_d)={1*vdd} v(xmacro.xarray.xword6_xcell15_db)={0*vdd}
* word 7: 7AD8
.ic v(xmacro.xarray.xword7_xcell0_d)={0*vdd} v(xmacro.xarray.xword7_xcell0_db)={1*vdd} v(xmacro.xarray.xword7_xcell1_d)={0*vdd} v(xmacro.xarray.xword7_xcell1_db)={1*vdd} v(xmacro.xarray.xword7_xcell2_d)={0*vdd} v(xmacro.xarray.xword7_xcell2_db)={1*vdd} v(xmacro.xarray.xword7_xcell3_d)={1*vdd} v(xmacro.xarray.xword7_xcell3_db)={0*vdd}
.ic v(xmacro.xarray.xword7_xcell4_d)={1*vdd} v(xmacro.xarray.xword7_xcell4_db)={0*vdd} v(xmacro.xarray.xword7_xcell5_d)={0*vdd} v(xmacro.xarray.xword7_xcell5_db)={1*vdd} v(xmacro.xarray.xword7_xcell6_d)={1*vdd} v(xmacro.xarray.xword7_xcell6_db)={0*vdd} v(xmacro.xarray.xword7_xcell7_d)={1*vdd} v(xmacro.xarray.xword7_xcell7_db)={0*vdd}
.ic v(xmacro.xarray.xword7_xcell8_d)={0*vdd} v(xmacro.xarray.xword7_xcell8_db)={1*vdd} v(xmacro.xarray.xword7_xcell9_d)={1*vdd} v(xmacro.xarray.xword7_xcell9_db)={0*vdd} v(xmacro.xarray.xword7_xcell10_d)={0*vdd} v(xmacro.xarray.xword7_xcell10_db)={1*vdd} v(xmacro.xarray.xword7_xcell11_d)={1*vdd} v(xmacro.xarray.xword7_xcell11_db)={0*vdd}
.ic v(xmacro.xarray.xword7_xcell12_d)={1*vdd} v(xmacro.xarray.xword7_xcell12_db)={0*vdd} v(xmacro.xarray.xword7_xcell13_d)={1*vdd} v(xmacro.xarray.xword7_xcell13_db)={0*vdd} v(xmacro.xarray.xword7_xcell14_d)={1*vdd} v(xmacro.xarray.xword7_xcell14_db)={0*vdd} v(xmacro.xarray.xword7_xcell15_d)={0*vdd} v(xmacro.xarray.xword7_xcell15_db)={1*vdd}
* word 8: 014C
.ic v(xmacro.xarray.xword8_xcell0_d)={0*vdd} v(xmacro.xarray.xword8_xcell0_db)={1*vdd} v(xmacro.xarray.xword8_xcell1_d)={0*vdd} v(xmacro.xarray.xword8_xcell1_db)={1*vdd} v(xmacro.xarray.xword8_xcell2_d)={1*vdd} v(xmacro.xarray.xword8_xcell2_db)={0*vdd} v(xmacro.xarray.xword8_xcell3_d)={1*vdd} v(xmacro.xarray.xword8_xcell3_db)={0*vdd}
.ic v(xmacro.xarray.xword8_xcell4_d)={0*vdd} v(xmacro.xarray.xword8_xcell4_db)={1*vdd} v(xmacro.xarray.xword8_xcell5_d)={0*vdd} v(xmacro.xarray.xword8_xcell5_db)={1*vdd} v(xmacro.xarray.xword8_xcell6_d)={1*vdd} v(xmacro.xarray.xword8_xcell6_db)={0*vdd} v(xmacro.xarray.xword8_xcell7_d)={0*vdd} v(xmacro.xarray.xword8_xcell7_db)={1*vdd}
.ic v(xmacro.xarray.xword8_xcell8_d)={1*vdd} v(xmacro.xarray.xword8_xcell8_db)={0*vdd} v(xmacro.xarray.xword8_xcell9_d)={0*vdd} v(xmacro.xarray.xword8_xcell9_db)={1*vdd} v(xmacro.xarray.xword8_xcell10_d)={0*vdd} v(xmacro.xarray.xword8_xcell10_db)={1*vdd} v(xmacro.xarray.xword8_xcell11_d)={0*vdd} v(xmacro.xarray.xword8_xcell11_db)={1*vdd}
.ic v(xmacro.xarray.xword8_xcell12_d)={0*vdd} v(xmacro.xarray.xword8_xcell12_db)={1*vdd} v(xmacro.xarray.xword8_xcell13_d)={0*vdd} v(xmacro.xarray.xword8_xcell13_db)={1*vdd} v(xmacro.xarray.xword8_xcell14_d)={0*vdd} v(xmacro.xarray.xword8_xcell14_db)={1*vdd} v(xmacro.xarray.xword8_xcell15_d)={0*vdd} v(xmacro.xarray.xword8_xcell15_db)={1*vdd}
* word 9: 2954
.ic v(xmacro.xarray.xword9_xcell0_d)={0*vdd} v(xmacro.xarray.xword9_xcell0_db)={1*vdd} v(xmacro.xarray.xword9_xcell1_d)={0*vdd} v(xmacro.xarray.xword9_xcell1_db)={1*vdd} v(xmacro.xarray.xword9_xcell2_d)={1*vdd} v(xmacro.xarray.xword9_xcell2_db)={0*vdd} v(xmacro.xarray.xword9_xcell3_d)={0*vdd} v(xmacro.xarray.xword9_xcell3_db)={1*vdd}
.ic v(xmacro.xarray.xword9_xcell4_d)={1*vdd} v(xmacro.xarray.xword9_xcell4_db)={0*vdd} v(xmacro.xarray.xword9_xcell5_d)={0*vdd} v(xmacro.xarray.xword9_xcell5_db)={1*vdd} v(xmacro.xarray.xword9_xcell6_d)={1*vdd} v(xmacro.xarray.xword9_xcell6_db)={0*vdd} v(xmacro.xarray.xword9_xcell7_d)={0*vdd} v(xmacro.xarray.xword9_xcell7_db)={1*vdd}
.ic v(xmacro.xarray.xword9_xcell8_d)={1*vdd} v(xmacro.xarray.xword9_xcell8_db)={0*vdd} v(xmacro.xarray.xword9_xcell9_d)={0*vdd} v(xmacro.xarray.xword9_xcell9_db)={1*vdd} v(xmacro.xarray.xword9_xcell10_d)={0*vdd} v(xmacro.xarray.xword9_xcell10_db)={1*vdd} v(xmacro.xarray.xword9_xcell11_d)={1*vdd} v(xmacro.xarray.xword9_xcell11_db)={0*vdd}
.ic v(xmacro.xarray.xword9_xcell12_d)={0*vdd} v(xmacro.xarray.xword9_xcell12_db)={1*vdd} v(xmacro.xarray.xword9_xcell13_d)={1*vdd} v(xmacro.xarray.xword9_xcell13_db)={0*vdd} v(xmacro.xarray.xword9_xcell14_d)={0*vdd} v(xmacro.xarray.xword9_xcell14_db)={1*vdd} v(xmacro.xarray.xword9_xcell15_d)={0*vdd} v(xmacro.xarray.xword9_xcell15_db)={1*vdd}
* word 10: 38B2
.ic v(xmacro.xarray.xword10_xcell0_d)={0*vdd} v(xmacro.xarray.xword10_xcell0_db)={1*vdd} v(xmacro.xarray.xword10_xcell1_d)={1*vdd} v(xmacro.xarray.xword10_xcell1_db)={0*vdd} v(xmacro.xarray.xword10_xcell2_d)={0*vdd} v(xmacro.xarray.xword10_xcell2_db)={1*vdd} v(xmacro.xarray.xword10_xcell3_d)={0*vdd} v(xmacro.xarray.xword10_xcell3_db)={1*vdd}
.ic v(xmacro.xarray.xword10_xcell4_d)={1*vdd} v(xmacro.xarray.xword10_xcell4_db)={0*vdd} v(xmacro.xarray.xword10_xcell5_d)={1*vdd} v(xmacro.xarray.xword10_xcell5_db)={0*vdd} v(xmacro.xarray.xword10_xcell6_d)={0*vdd} v(xmacro.xarray.xword10_xcell6_db)={1*vdd} v(xmacro.xarray.xword10_xcell7_d)={1*vdd} v(xmacro.xarray.xword10_xcell7_db)={0*vdd}
.ic v(xmacro.xarray.xword10_xcell8_d)={0*vdd} v(xmacro.xarray.xword10_xcell8_db)={1*vdd} v(xmacro.xarray.xword10_xcell9_d)={0*vdd} v(xmacro.xarray.xword10_xcell9_db)={1*vdd} v(xmacro.xarray.xword10_xcell10_d)={0*vdd} v(xmacro.xarray.xword10_xcell10_db)={1*vdd} v(xmacro.xarray.xword10_xcell11_d)={1*vdd} v(xmacro.xarray.xword10_xcell11_db)={0*vdd}
.ic v(xmacro.xarray.xword10_xcell12_d)={1*vdd} v(xmacro.xarray.xword10_xcell12_db)={0*vdd} v(xmacro.xarray.xword10_xcell13_d)={1*vdd} v(xmacro.xarray.xword10_xcell13_db)={0*vdd} v(xmacro.xarray.xword10_xcell14_d)={0*vdd} v(xmacro.xarray.xword10_xcell14_db)={1*vdd} v(xmacro.xarray.xword10_xcell15_d)={0*vdd} v(xmacro.xarray.xword10_xcell15_db)={1*vdd}
* word 11: 9311
.ic v(xmacro.xarray.xword11_xcell0_d)={1*vdd} v(xmacro.xarray.xword11_xcell0_db)={0*vdd} v(xmacro.xarray.xword11_xcell1_d)={0*vdd} v(xmacro.xarray.xword11_xcell1_db)={1*vdd} v(xmacro.xarray.xword11_xcell2_d)={0*vdd} v(xmacro.xarray.xword11_xcell2_db)={1*vdd} v(xmacro.xarray.xword11_xcell3_d)={0*vdd} v(xmacro.xarray.xword11_xcell3_db)={1*vdd}
.ic v(xmacro.xarray.xword11_xcell4_d)={1*vdd} v(xmacro.xarray.xword11_xcell4_db)={0*vdd} v(xmacro.xarray.xword11_xcell5_d)={0*vdd} v(xmacro.xarray.xword11_xcell5_db)={1*vdd} v(xmacro.xarray.xword11_xcell6_d)={0*vdd} v(xmacro.xarray.xword11_xcell6_db)={1*vdd} v(xmacro.xarray.xword11_xcell7_d)={0*vdd} v(xmacro.xarray.xword11_xcell7_db)={1*vdd}
.ic v(xmacro.xarray.xword11_xcell8_d)={1*vdd} v(xmacro.xarray.xword11_xcell8_db)={0*vdd} v(xmacro.xarray.xword11_xcell9_d)={1*vdd} v(xmacro.xarray.xword11_xcell9_db)={0*vdd} v(xmacro.xarray.xword11_xcell10_d)={0*vdd} v(xmacro.xarray.xword11_xcell10_db)={1*vdd} v(xmacro.xarray.xword11_xcell11_d)={0*vdd} v(xmacro.xarray.xword11_xcell11_db)={1*vdd}
.ic v(xmacro.xarray.xword11_xcell12_d)={1*vdd} v(xmacro.xarray.xword11_xcell12_db)={0*vdd} v(xmacro.xarray.xword11_xcell13_d)={0*vdd} v(xmacro.xarray.xword11_xcell13_db)={1*vdd} v(xmacro.xarray.xword11_xcell14_d)={0*vdd} v(xmacro.xarray.xword11_xcell14_db)={1*vdd} v(xmacro.xarray.xword11_xcell15_d)={1*vdd} v(xmacro.xarray.xword11_xcell15_db)={0*vdd}
* word 12: 3233
.ic v(xmacro.xarray.xword12_xcell0_d)={1*vdd} v(xmacro.xarray.xword12_xcell0_db)={0*vdd} v(xmacro.xarray.xword12_xcell1_d)={1*vdd} v(xmacro.xarray.xword12_xcell1_db)={0*vdd} v(xmacro.xarray.xword12_xcell2_d)={0*vdd} v(xmacro.xarray.xword12_xcell2_db)={1*vdd} v(xmacro.xarray.xword12_xcell3_d)={0*vdd} v(xmacro.xarray.xword12_xcell3_db)={1*vdd}
.ic v(xmacro.xarray.xword12_xcell4_d)={1*vdd} v(xmacro.xarray.xword12_xcell4_db)={0*vdd} v(xmacro.xarray.xword12_xcell5_d)={1*vdd} v(xmacro.xarray.xword12_xcell5_db)={0*vdd} v(xmacro.xarray.xword12_xcell6_d)={0*vdd} v(xmacro.xarray.xword12_xcell6_db)={1*vdd} v(xmacro.xarray.xword12_xcell7_d)={0*vdd} v(xmacro.xarray.xword12_xcell7_db)={1*vdd}
.ic v(xmacro.xarray.xword12_xcell8_d)={0*vdd} v(xmacro.xarray.xword12_xcell8_db)={1*vdd} v(xmacro.xarray.xword12_xcell9_d)={1*vdd} v(xmacro.xarray.xword12_xcell9_db)={0*vdd} v(xmacro.xarray.xword12_xcell10_d)={0*vdd} v(xmacro.xarray.xword12_xcell10_db)={1*vdd} v(xmacro.xarray.xword12_xcell11_d)={0*vdd} v(xmacro.xarray.xword12_xcell11_db)={1*vdd}
.ic v(xmacro.xarray.xword12_xcell12_d)={1*vdd} v(xmacro.xarray.xword12_xcell12_db)={0*vdd} v(xmacro.xarray.xword12_xcell13_d)={1*vdd} v(xmacro.xarray.xword12_xcell13_db)={0*vdd} v(xmacro.xarray.xword12_xcell14_d)={0*vdd} v(xmacro.xarray.xword12_xcell14_db)={1*vdd} v(xmacro.xarray.xword12_xcell15_d)={0*vdd} v(xmacro.xarray.xword12_xcell15_db)={1*vdd}
* word 13: E639
.ic v(xmacro.xarray.xword13_xcell0_d)={1*vdd} v(xmacro.xarray.xword13_xcell0_db)={0*vdd} v(xmacro.xarray.xword13_xcell1_d)={0*vdd} v(xmacro.xarray.xword13_xcell1_db)={1*vdd} v(xmacro.xarray.xword13_xcell2_d)={0*vdd} v(xmacro.xarray.xword13_xcell2_db)={1*vdd} v(xmacro.xarray.xword13_xcell3_d)={1*vdd} v(xmacro.xarray.xword13_xcell3_db)={0*vdd}
.ic v(xmacro.xarray.xword13_xcell4_d)={1*vdd} v(xmacro.xarray.xword13_xcell4_db)={0*vdd} v(xmacro.xarray.xword13_xcell5_d)={1*vdd} v(xmacro.xarray.xword13_xcell5_db)={0*vdd} v(xmacro.xarray.xword13_xcell6_d)={0*vdd} v(xmacro.xarray.xword13_xcell6_db)={1*vdd} v(xmacro.xarray.xword13_xcell7_d)={0*vdd} v(xmacro.xarray.xword13_xcell7_db)={1*vdd}
.ic v(xmacro.xarray.xword13_xcell8_d)={0*vdd} v(xmacro.xarray.xword13_xcell8_db)={1*vdd} v(xmacro.xarray.xword13_xcell9_d)={1*vdd} v(xmacro.xarray.xword13_xcell9_db)={0*vdd} v(xmacro.xarray.xword13_xcell10_d)={1*vdd} v(xmacro.xarray.xword13_xcell10_db)={0*vdd} v(xmacro.xarray.xword13_xcell11_d)={0*vdd} v(xmacro.xarray.xword13_xcell11_db)={1*vdd}
.ic v(xmacro.xarray.xword13_xcell12_d)={0*vdd} v(xmacro.xarray.xword13_xcell12_db)={1*vdd} v(xmacro.xarray.xword13_xcell13_d)={1*vdd} v(xmacro.xarray.xword13_xcell13_db)={0*vdd} v(xmacro.xarray.xword13_xcell14_d)={1*vdd} v(xmacro.xarray.xword13_xcell14_db)={0*vdd} v(xmacro.xarray.xword13_xcell15_d)={1*vdd} v(xmacro.xarray.xword13_xcell15_db)={0*vdd}
* word 14: 05E1
.ic v(xmacro.xarray.xword14_xcell0_d)={1*vdd} v(xmacro.xarray.xword14_xcell0_db)={0*vdd} v(xmacro.xarray.xword14_xcell1_d)={0*vdd} v(xmacro.xarray.xword14_xcell1_db)={1*vdd} v(xmacro.xarray.xword14_xcell2_d)={0*vdd} v(xmacro.xarray.xword14_xcell2_db)={1*vdd} v(xmacro.xarray.xword14_xcell3_d)={0*vdd} v(xmacro.xarray.xword14_xcell3_db)={1*vdd}
.ic v(xmacro.xarray.xword14_xcell4_d)={0*vdd} v(xmacro.xarray.xword14_xcell4_db)={1*vdd} v(xmacro.xarray.xword14_xcell5_d)={1*vdd} v(xmacro.xarray.xword14_xcell5_db)={0*vdd} v(xmacro.xarray.xword14_xcell6_d)={1*vdd} v(xmacro.xarray.xword14_xcell6_db)={0*vdd} v(xmacro.xarray.xword14_xcell7_d)={1*vdd} v(xmacro.xarray.xword14_xcell7_db)={0*vdd}
.ic v(xmacro.xarray.xword14_xcell8_d)={1*vdd} v(xmacro.xarray.xword14_xcell8_db)={0*vdd} v(xmacro.xarray.xword14_xcell9_d)={0*vdd} v(xmacro.xarray.xword14_xcell9_db)={1*vdd} v(xmacro.xarray.xword14_xcell10_d)={1*vdd} v(xmacro.xarray.xword14_xcell10_db)={0*vdd} v(xmacro.xarray.xword14_xcell11_d)={0*vdd} v(xmacro.xarray.xword14_xcell11_db)={1*vdd}
.ic v(xmacro.xarray.xword14_xcell12_d)={0*vdd} v(xmacro.xarray.xword14_xcell12_db)={1*vdd} v(xmacro.xarray.xword14_xcell13_d)={0*vdd} v(xmacro.xarray.xword14_xcell13_db)={1*vdd} v(xmacro.xarray.xword14_xcell14_d)={0*vdd} v(xmacro.xarray.xword14_xcell14_db)={1*vdd} v(xmacro.xarray.xword14_xcell15_d)={0*vdd} v(xmacro.xarray.xword14_xcell15_db)={1*vdd}
* word 15: FB06
.ic v(xmacro.xarray.xword15_xcell0_d)={0*vdd} v(xmacro.xarray.xword15_xcell0_db)={1*vdd} v(xmacro.xarray.xword15_xcell1_d)={1*vdd} v(xmacro.xarray.xword15_xcell1_db)={0*vdd} v(xmacro.xarray.xword15_xcell2_d)={1*vdd} v(xmacro.xarray.xword15_xcell2_db)={0*vdd} v(xmacro.xarray.xword15_xcell3_d)={0*vdd} v(xmacro.xarray.xword15_xcell3_db)={1*vdd}
.ic v(xmacro.xarray.xword15_xcell4_d)={0*vdd} v(xmacro.xarray.xword15_xcell4_db)={1*vdd} v(xmacro.xarray.xword15_xcell5_d)={0*vdd} v(xmacro.xarray.xword15_xcell5_db)={1*vdd} v(xmacro.xarray.xword15_xcell6_d)={0*vdd} v(xmacro.xarray.xword15_xcell6_db)={1*vdd} v(xmacro.xarray.xword15_xcell7_d)={0*vdd} v(xmacro.xarray.xword15_xcell7_db)={1*vdd}
.ic v(xmacro.xarray.xword15_xcell8_d)={1*vdd} v(xmacro.xarray.xword15_xcell8_db)={0*vdd} v(xmacro.xarray.xword15_xcell9_d)={1*vdd} v(xmacro.xarray.xword15_xcell9_db)={0*vdd} v(xmacro.xarray.xword15_xcell10_d)={0*vdd} v(xmacro.xarray.xword15_xcell10_db)={1*vdd} v(xmacro.xarray.xword15_xcell11_d)={1*vdd} v(xmacro.xarray.xword15_xcell11_db)={0*vdd}
.ic v(xmacro.xarray.xword15_xcell12_d)={1*vdd} v(xmacro.xarray.xword15_xcell12_db)={0*vdd} v(xmacro.xarray.xword15_xcell13_d)={1*vdd} v(xmacro.xarray.xword15_xcell13_db)={0*vdd} v(xmacro.xarray.xword15_xcell14_d)={1*vdd} v(xmacro.xarray.xword15_xcell14_db)={0*vdd} v(xmacro.xarray.xword15_xcell15_d)={1*vdd} v(xmacro.xarray.xword15_xcell15_db)={0*vdd}
