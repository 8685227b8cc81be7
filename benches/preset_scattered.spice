* Preset contents: scattered
* Written by benches/make_benches.py; edit the script, not this file.

* word 0: 9E37
.ic v(xmacro.xarray.xword0.xcell0.d)={1*vdd} v(xmacro.xarray.xword0.xcell0.db)={0*vdd} v(xmacro.xarray.xword0.xcell1.d)={1*vdd} v(xmacro.xarray.xword0.xcell1.db)={0*vdd} v(xmacro.xarray.xword0.xcell2.d)={1*vdd} v(xmacro.xarray.xword0.xcell2.db)={0*vdd} v(xmacro.xarray.xword0.xcell3.d)={0*vdd} v(xmacro.xarray.xword0.xcell3.db)={1*vdd}
.ic v(xmacro.xarray.xword0.xcell4.d)={1*vdd} v(xmacro.xarray.xword0.xcell4.db)={0*vdd} v(xmacro.xarray.xword0.xcell5.d)={1*vdd} v(xmacro.xarray.xword0.xcell5.db)={0*vdd} v(xmacro.xarray.xword0.xcell6.d)={0*vdd} v(xmacro.xarray.xword0.xcell6.db)={1*vdd} v(xmacro.xarray.xword0.xcell7.d)={0*vdd} v(xmacro.xarray.xword0.xcell7.db)={1*vdd}
.ic v(xmacro.xarray.xword0.xcell8.d)={0*vdd} v(xmacro.xarray.xword0.xcell8.db)={1*vdd} v(xmacro.xarray.xword0.xcell9.d)={1*vdd} v(xmacro.xarray.xword0.xcell9.db)={0*vdd} v(xmacro.xarray.xword0.xcell10.d)={1*vdd} v(xmacro.xarray.xword0.xcell10.db)={0*vdd} v(xmacro.xarray.xword0.xcell11.d)={1*vdd} v(xmacro.xarray.xword0.xcell11.db)={0*vdd}
.ic v(xmacro.xarray.xword0.xcell12.d)={1*vdd} v(xmacro.xarray.xword0.xcell12.db)={0*vdd} v(xmacro.xarray.xword0.xcell13.d)={0*vdd} v(xmacro.xarray.xword0.xcell13.db)={1*vdd} v(xmacro.xarray.xword0.xcell14.d)={0*vdd} v(xmacro.xarray.xword0.xcell14.db)={1*vdd} v(xmacro.xarray.xword0.xcell15.d)={1*vdd} v(xmacro.xarray.xword0.xcell15.db)={0*vdd}
* word 1: 346E
.ic v(xmacro.xarray.xword1.xcell0.d)={0*vdd} v(xmacro.xarray.xword1.xcell0.db)={1*vdd} v(xmacro.xarray.xword1.xcell1.d)={1*vdd} v(xmacro.xarray.xword1.xcell1.db)={0*vdd} v(xmacro.xarray.xword1.xcell2.d)={1*vdd} v(xmacro.xarray.xword1.xcell2.db)={0*vdd} v(xmacro.xarray.xword1.xcell3.d)={1*vdd} v(xmacro.xarray.xword1.xcell3.db)={0*vdd}
.ic v(xmacro.xarray.xword1.xcell4.d)={0*vdd} v(xmacro.xarray.xword1.xcell4.db)={1*vdd} v(xmacro.xarray.xword1.xcell5.d)={1*vdd} v(xmacro.xarray.xword1.xcell5.db)={0*vdd} v(xmacro.xarray.xword1.xcell6.d)={1*vdd} v(xmacro.xarray.xword1.xcell6.db)={0*vdd} v(xmacro.xarray.xword1.xcell7.d)={0*vdd} v(xmacro.xarray.xword1.xcell7.db)={1*vdd}
.ic v(xmacro.xarray.xword1.xcell8.d)={0*vdd} v(xmacro.xarray.xword1.xcell8.db)={1*vdd} v(xmacro.xarray.xword1.xcell9.d)={0*vdd} v(xmacro.xarray.xword1.xcell9.db)={1*vdd} v(xmacro.xarray.xword1.xcell10.d)={1*vdd} v(xmacro.xarray.xword1.xcell10.db)={0*vdd} v(xmacro.xarray.xword1.xcell11.d)={0*vdd} v(xmacro.xarray.xword1.xcell11.db)={1*vdd}
.ic v(xmacro.xarray.xword1.xcell12.d)={1*vdd} v(xmacro.xarray.xword1.xcell12.db)={0*vdd} v(xmacro.xarray.xword1.xcell13.d)={1*vdd} v(xmacro.xarray.xword1.xcell13.db)={0*vdd} v(xmacro.xarray.xword1.xcell14.d)={0*vdd} v(xmacro.xarray.xword1.xcell14.db)={1*vdd} v(xmacro.xarray.xword1.xcell15.d)={0*vdd} v(xmacro.xarray.xword1.xcell15.db)={1*vdd}
* word 2: CAA5
.ic v(xmacro.xarray.xword2.xcell0.d)={1*vdd} v(xmacro.xarray.xword2.xcell0.db)={0*vdd} v(xmacro.xarray.xword2.xcell1.d)={0*vdd} v(xmacro.xarray.xword2.xcell1.db)={1*vdd} v(xmacro.xarray.xword2.xcell2.d)={1*vdd} v(xmacro.xarray.xword2.xcell2.db)={0*vdd} v(xmacro.xarray.xword2.xcell3.d)={0*vdd} v(xmacro.xarray.xword2.xcell3.db)={1*vdd}
.ic v(xmacro.xarray.xword2.xcell4.d)={0*vdd} v(xmacro.xarray.xword2.xcell4.db)={1*vdd} v(xmacro.xarray.xword2.xcell5.d)={1*vdd} v(xmacro.xarray.xword2.xcell5.db)={0*vdd} v(xmacro.xarray.xword2.xcell6.d)={0*vdd} v(xmacro.xarray.xword2.xcell6.db)={1*vdd} v(xmacro.xarray.xword2.xcell7.d)={1*vdd} v(xmacro.xarray.xword2.xcell7.db)={0*vdd}
.ic v(xmacro.xarray.xword2.xcell8.d)={0*vdd} v(xmacro.xarray.xword2.xcell8.db)={1*vdd} v(xmacro.xarray.xword2.xcell9.d)={1*vdd} v(xmacro.xarray.xword2.xcell9.db)={0*vdd} v(xmacro.xarray.xword2.xcell10.d)={0*vdd} v(xmacro.xarray.xword2.xcell10.db)={1*vdd} v(xmacro.xarray.xword2.xcell11.d)={1*vdd} v(xmacro.xarray.xword2.xcell11.db)={0*vdd}
.ic v(xmacro.xarray.xword2.xcell12.d)={0*vdd} v(xmacro.xarray.xword2.xcell12.db)={1*vdd} v(xmacro.xarray.xword2.xcell13.d)={0*vdd} v(xmacro.xarray.xword2.xcell13.db)={1*vdd} v(xmacro.xarray.xword2.xcell14.d)={1*vdd} v(xmacro.xarray.xword2.xcell14.db)={0*vdd} v(xmacro.xarray.xword2.xcell15.d)={1*vdd} v(xmacro.xarray.xword2.xcell15.db)={0*vdd}
* word 3: 60DC
.ic v(xmacro.xarray.xword3.xcell0.d)={0*vdd} v(xmacro.xarray.xword3.xcell0.db)={1*vdd} v(xmacro.xarray.xword3.xcell1.d)={0*vdd} v(xmacro.xarray.xword3.xcell1.db)={1*vdd} v(xmacro.xarray.xword3.xcell2.d)={1*vdd} v(xmacro.xarray.xword3.xcell2.db)={0*vdd} v(xmacro.xarray.xword3.xcell3.d)={1*vdd} v(xmacro.xarray.xword3.xcell3.db)={0*vdd}
.ic v(xmacro.xarray.xword3.xcell4.d)={1*vdd} v(xmacro.xarray.xword3.xcell4.db)={0*vdd} v(xmacro.xarray.xword3.xcell5.d)={0*vdd} v(xmacro.xarray.xword3.xcell5.db)={1*vdd} v(xmacro.xarray.xword3.xcell6.d)={1*vdd} v(xmacro.xarray.xword3.xcell6.db)={0*vdd} v(xmacro.xarray.xword3.xcell7.d)={1*vdd} v(xmacro.xarray.xword3.xcell7.db)={0*vdd}
.ic v(xmacro.xarray.xword3.xcell8.d)={0*vdd} v(xmacro.xarray.xword3.xcell8.db)={1*vdd} v(xmacro.xarray.xword3.xcell9.d)={0*vdd} v(xmacro.xarray.xword3.xcell9.db)={1*vdd} v(xmacro.xarray.xword3.xcell10.d)={0*vdd} v(xmacro.xarray.xword3.xcell10.db)={1*vdd} v(xmacro.xarray.xword3.xcell11.d)={0*vdd} v(xmacro.xarray.xword3.xcell11.db)={1*vdd}
.ic v(xmacro.xarray.xword3.xcell12.d)={0*vdd} v(xmacro.xarray.xword3.xcell12.db)={1*vdd} v(xmacro.xarray.xword3.xcell13.d)={1*vdd} v(xmacro.xarray.xword3.xcell13.db)={0*vdd} v(xmacro.xarray.xword3.xcell14.d)={1*vdd} v(xmacro.xarray.xword3.xcell14.db)={0*vdd} v(xmacro.xarray.xword3.xcell15.d)={0*vdd} v(xmacro.xarray.xword3.xcell15.db)={1*vdd}
* word 4: 3713
.ic v(xmacro.xarray.xword4.xcell0.d)={1*vdd} v(xmacro.xarray.xword4.xcell0.db)={0*vdd} v(xmacro.xarray.xword4.xcell1.d)={1*vdd} v(xmacro.xarray.xword4.xcell1.db)={0*vdd} v(xmacro.xarray.xword4.xcell2.d)={0*vdd} v(xmacro.xarray.xword4.xcell2.db)={1*vdd} v(xmacro.xarray.xword4.xcell3.d)={0*vdd} v(xmacro.xarray.xword4.xcell3.db)={1*vdd}
.ic v(xmacro.xarray.xword4.xcell4.d)={1*vdd} v(xmacro.xarray.xword4.xcell4.db)={0*vdd} v(xmacro.xarray.xword4.xcell5.d)={0*vdd} v(xmacro.xarray.xword4.xcell5.db)={1*vdd} v(xmacro.xarray.xword4.xcell6.d)={0*vdd} v(xmacro.xarray.xword4.xcell6.db)={1*vdd} v(xmacro.xarray.xword4.xcell7.d)={0*vdd} v(xmacro.xarray.xword4.xcell7.db)={1*vdd}
.ic v(xmacro.xarray.xword4.xcell8.d)={1*vdd} v(xmacro.xarray.xword4.xcell8.db)={0*vdd} v(xmacro.xarray.xword4.xcell9.d)={1*vdd} v(xmacro.xarray.xword4.xcell9.db)={0*vdd} v(xmacro.xarray.xword4.xcell10.d)={1*vdd} v(xmacro.xarray.xword4.xcell10.db)={0*vdd} v(xmacro.xarray.xword4.xcell11.d)={0*vdd} v(xmacro.xarray.xword4.xcell11.db)={1*vdd}
.ic v(xmacro.xarray.xword4.xcell12.d)={1*vdd} v(xmacro.xarray.xword4.xcell12.db)={0*vdd} v(xmacro.xarray.xword4.xcell13.d)={1*vdd} v(xmacro.xarray.xword4.xcell13.db)={0*vdd} v(xmacro.xarray.xword4.xcell14.d)={0*vdd} v(xmacro.xarray.xword4.xcell14.db)={1*vdd} v(xmacro.xarray.xword4.xcell15.d)={0*vdd} v(xmacro.xarray.xword4.xcell15.db)={1*vdd}
* word 5: 9D4A
.ic v(xmacro.xarray.xword5.xcell0.d)={0*vdd} v(xmacro.xarray.xword5.xcell0.db)={1*vdd} v(xmacro.xarray.xword5.xcell1.d)={1*vdd} v(xmacro.xarray.xword5.xcell1.db)={0*vdd} v(xmacro.xarray.xword5.xcell2.d)={0*vdd} v(xmacro.xarray.xword5.xcell2.db)={1*vdd} v(xmacro.xarray.xword5.xcell3.d)={1*vdd} v(xmacro.xarray.xword5.xcell3.db)={0*vdd}
.ic v(xmacro.xarray.xword5.xcell4.d)={0*vdd} v(xmacro.xarray.xword5.xcell4.db)={1*vdd} v(xmacro.xarray.xword5.xcell5.d)={0*vdd} v(xmacro.xarray.xword5.xcell5.db)={1*vdd} v(xmacro.xarray.xword5.xcell6.d)={1*vdd} v(xmacro.xarray.xword5.xcell6.db)={0*vdd} v(xmacro.xarray.xword5.xcell7.d)={0*vdd} v(xmacro.xarray.xword5.xcell7.db)={1*vdd}
.ic v(xmacro.xarray.xword5.xcell8.d)={1*vdd} v(xmacro.xarray.xword5.xcell8.db)={0*vdd} v(xmacro.xarray.xword5.xcell9.d)={0*vdd} v(xmacro.xarray.xword5.xcell9.db)={1*vdd} v(xmacro.xarray.xword5.xcell10.d)={1*vdd} v(xmacro.xarray.xword5.xcell10.db)={0*vdd} v(xmacro.xarray.xword5.xcell11.d)={1*vdd} v(xmacro.xarray.xword5.xcell11.db)={0*vdd}
.ic v(xmacro.xarray.xword5.xcell12.d)={1*vdd} v(xmacro.xarray.xword5.xcell12.db)={0*vdd} v(xmacro.xarray.xword5.xcell13.d)={0*vdd} v(xmacro.xarray.xword5.xcell13.db)={1*vdd} v(xmacro.xarray.xword5.xcell14.d)={0*vdd} v(xmacro.xarray.xword5.xcell14.db)={1*vdd} v(xmacro.xarray.xword5.xcell15.d)={1*vdd} v(xmacro.xarray.xword5.xcell15.db)={0*vdd}
* word 6: 6381
.ic v(xmacro.xarray.xword6.xcell0.d)={1*vdd} v(xmacro.xarray.xword6.xcell0.db)={0*vdd} v(xmacro.xarray.xword6.xcell1.d)={0*vdd} v(xmacro.xarray.xword6.xcell1.db)={1*vdd} v(xmacro.xarray.xword6.xcell2.d)={0*vdd} v(xmacro.xarray.xword6.xcell2.db)={1*vdd} v(xmacro.xarray.xword6.xcell3.d)={0*vdd} v(xmacro.xarray.xword6.xcell3.db)={1*vdd}
.ic v(xmacro.xarray.xword6.xcell4.d)={0*vdd} v(xmacro.xarray.xword6.xcell4.db)={1*vdd} v(xmacro.xarray.xword6.xcell5.d)={0*vdd} v(xmacro.xarray.xword6.xcell5.db)={1*vdd} v(xmacro.xarray.xword6.xcell6.d)={0*vdd} v(xmacro.xarray.xword6.xcell6.db)={1*vdd} v(xmacro.xarray.xword6.xcell7.d)={1*vdd} v(xmacro.xarray.xword6.xcell7.db)={0*vdd}
.ic v(xmacro.xarray.xword6.xcell8.d)={1*vdd} v(xmacro.xarray.xword6.xcell8.db)={0*vdd} v(xmacro.xarray.xword6.xcell9.d)={1*vdd} v(xmacro.xarray.xword6.xcell9.db)={0*vdd} v(xmacro.xarray.xword6.xcell10.d)={0*vdd} v(xmacro.xarray.xword6.xcell10.db)={1*vdd} v(xmacro.xarray.xword6.xcell11.d)={0*vdd} v(xmacro.xarray.xword6.xcell11.db)={1*vdd}
.ic v(xmacro.xarray.xword6.xcell12.d)={0*vdd} v(xmacro.xarray.xword6.xcell12.db)={1*vdd} v(xmacro.xarray.xword6.xcell13.d)={1*vdd} v(xmacro.xarray.xword6.xcell13.db)={0*vdd} v(xmacro.xarray.xword6.xcell14.d)={1*vdd} v(xmacro.xarray.xword6.xcell14.db)={0*vdd} v(xmacro.xarray.xword6.xcell15.d)={0*vdd} v(xmacro.xarray.xword6.xcell15.db)={1*vdd}
* word 7: C9B8
.ic v(xmacro.xarray.xword7.xcell0.d)={0*vdd} v(xmacro.xarray.xword7.xcell0.db)={1*vdd} v(xmacro.xarray.xword7.xcell1.d)={0*vdd} v(xmacro.xarray.xword7.xcell1.db)={1*vdd} v(xmacro.xarray.xword7.xcell2.d)={0*vdd} v(xmacro.xarray.xword7.xcell2.db)={1*vdd} v(xmacro.xarray.xword7.xcell3.d)={1*vdd} v(xmacro.xarray.xword7.xcell3.db)={0*vdd}
.ic v(xmacro.xarray.xword7.xcell4.d)={1*vdd} v(xmacro.xarray.xword7.xcell4.db)={0*vdd} v(xmacro.xarray.xword7.xcell5.d)={1*vdd} v(xmacro.xarray.xword7.xcell5.db)={0*vdd} v(xmacro.xarray.xword7.xcell6.d)={0*vdd} v(xmacro.xarray.xword7.xcell6.db)={1*vdd} v(xmacro.xarray.xword7.xcell7.d)={1*vdd} v(xmacro.xarray.xword7.xcell7.db)={0*vdd}
.ic v(xmacro.xarray.xword7.xcell8.d)={1*vdd} v(xmacro.xarray.xword7.xcell8.db)={0*vdd} v(xmacro.xarray.xword7.xcell9.d)={0*vdd} v(xmacro.xarray.xword7.xcell9.db)={1*vdd} v(xmacro.xarray.xword7.xcell10.d)={0*vdd} v(xmacro.xarray.xword7.xcell10.db)={1*vdd} v(xmacro.xarray.xword7.xcell11.d)={1*vdd} v(xmacro.xarray.xword7.xcell11.db)={0*vdd}
.ic v(xmacro.xarray.xword7.xcell12.d)={0*vdd} v(xmacro.xarray.xword7.xcell12.db)={1*vdd} v(xmacro.xarray.xword7.xcell13.d)={0*vdd} v(xmacro.xarray.xword7.xcell13.db)={1*vdd} v(xmacro.xarray.xword7.xcell14.d)={1*vdd} v(xmacro.xarray.xword7.xcell14.db)={0*vdd} v(xmacro.xarray.xword7.xcell15.d)={1*vdd} v(xmacro.xarray.xword7.xcell15.db)={0*vdd}
* word 8: CFEF
.ic v(xmacro.xarray.xword8.xcell0.d)={1*vdd} v(xmacro.xarray.xword8.xcell0.db)={0*vdd} v(xmacro.xarray.xword8.xcell1.d)={1*vdd} v(xmacro.xarray.xword8.xcell1.db)={0*vdd} v(xmacro.xarray.xword8.xcell2.d)={1*vdd} v(xmacro.xarray.xword8.xcell2.db)={0*vdd} v(xmacro.xarray.xword8.xcell3.d)={1*vdd} v(xmacro.xarray.xword8.xcell3.db)={0*vdd}
.ic v(xmacro.xarray.xword8.xcell4.d)={0*vdd} v(xmacro.xarray.xword8.xcell4.db)={1*vdd} v(xmacro.xarray.xword8.xcell5.d)={1*vdd} v(xmacro.xarray.xword8.xcell5.db)={0*vdd} v(xmacro.xarray.xword8.xcell6.d)={1*vdd} v(xmacro.xarray.xword8.xcell6.db)={0*vdd} v(xmacro.xarray.xword8.xcell7.d)={1*vdd} v(xmacro.xarray.xword8.xcell7.db)={0*vdd}
.ic v(xmacro.xarray.xword8.xcell8.d)={1*vdd} v(xmacro.xarray.xword8.xcell8.db)={0*vdd} v(xmacro.xarray.xword8.xcell9.d)={1*vdd} v(xmacro.xarray.xword8.xcell9.db)={0*vdd} v(xmacro.xarray.xword8.xcell10.d)={1*vdd} v(xmacro.xarray.xword8.xcell10.db)={0*vdd} v(xmacro.xarray.xword8.xcell11.d)={1*vdd} v(xmacro.xarray.xword8.xcell11.db)={0*vdd}
.ic v(xmacro.xarray.xword8.xcell12.d)={0*vdd} v(xmacro.xarray.xword8.xcell12.db)={1*vdd} v(xmacro.xarray.xword8.xcell13.d)={0*vdd} v(xmacro.xarray.xword8.xcell13.db)={1*vdd} v(xmacro.xarray.xword8.xcell14.d)={1*vdd} v(xmacro.xarray.xword8.xcell14.db)={0*vdd} v(xmacro.xarray.xword8.xcell15.d)={1*vdd} v(xmacro.xarray.xword8.xcell15.db)={0*vdd}
* word 9: 6626
.ic v(xmacro.xarray.xword9.xcell0.d)={0*vdd} v(xmacro.xarray.xword9.xcell0.db)={1*vdd} v(xmacro.xarray.xword9.xcell1.d)={1*vdd} v(xmacro.xarray.xword9.xcell1.db)={0*vdd} v(xmacro.xarray.xword9.xcell2.d)={1*vdd} v(xmacro.xarray.xword9.xcell2.db)={0*vdd} v(xmacro.xarray.xword9.xcell3.d)={0*vdd} v(xmacro.xarray.xword9.xcell3.db)={1*vdd}
.ic v(xmacro.xarray.xword9.xcell4.d)={0*vdd} v(xmacro.xarray.xword9.xcell4.db)={1*vdd} v(xmacro.xarray.xword9.xcell5.d)={1*vdd} v(xmacro.xarray.xword9.xcell5.db)={0*vdd} v(xmacro.xarray.xword9.xcell6.d)={0*vdd} v(xmacro.xarray.xword9.xcell6.db)={1*vdd} v(xmacro.xarray.xword9.xcell7.d)={0*vdd} v(xmacro.xarray.xword9.xcell7.db)={1*vdd}
.ic v(xmacro.xarray.xword9.xcell8.d)={0*vdd} v(xmacro.xarray.xword9.xcell8.db)={1*vdd} v(xmacro.xarray.xword9.xcell9.d)={1*vdd} v(xmacro.xarray.xword9.xcell9.db)={0*vdd} v(xmacro.xarray.xword9.xcell10.d)={1*vdd} v(xmacro.xarray.xword9.xcell10.db)={0*vdd} v(xmacro.xarray.xword9.xcell11.d)={0*vdd} v(xmacro.xarray.xword9.xcell11.db)={1*vdd}
.ic v(xmacro.xarray.xword9.xcell12.d)={0*vdd} v(xmacro.xarray.xword9.xcell12.db)={1*vdd} v(xmacro.xarray.xword9.xcell13.d)={1*vdd} v(xmacro.xarray.xword9.xcell13.db)={0*vdd} v(xmacro.xarray.xword9.xcell14.d)={1*vdd} v(xmacro.xarray.xword9.xcell14.db)={0*vdd} v(xmacro.xarray.xword9.xcell15.d)={0*vdd} v(xmacro.xarray.xword9.xcell15.db)={1*vdd}
* word 10: 9C5D
.ic v(xmacro.xarray.xword10.xcell0.d)={1*vdd} v(xmacro.xarray.xword10.xcell0.db)={0*vdd} v(xmacro.xarray.xword10.xcell1.d)={0*vdd} v(xmacro.xarray.xword10.xcell1.db)={1*vdd} v(xmacro.xarray.xword10.xcell2.d)={1*vdd} v(xmacro.xarray.xword10.xcell2.db)={0*vdd} v(xmacro.xarray.xword10.xcell3.d)={1*vdd} v(xmacro.xarray.xword10.xcell3.db)={0*vdd}
.ic v(xmacro.xarray.xword10.xcell4.d)={1*vdd} v(xmacro.xarray.xword10.xcell4.db)={0*vdd} v(xmacro.xarray.xword10.xcell5.d)={0*vdd} v(xmacro.xarray.xword10.xcell5.db)={1*vdd} v(xmacro.xarray.xword10.xcell6.d)={1*vdd} v(xmacro.xarray.xword10.xcell6.db)={0*vdd} v(xmacro.xarray.xword10.xcell7.d)={0*vdd} v(xmacro.xarray.xword10.xcell7.db)={1*vdd}
.ic v(xmacro.xarray.xword10.xcell8.d)={0*vdd} v(xmacro.xarray.xword10.xcell8.db)={1*vdd} v(xmacro.xarray.xword10.xcell9.d)={0*vdd} v(xmacro.xarray.xword10.xcell9.db)={1*vdd} v(xmacro.xarray.xword10.xcell10.d)={1*vdd} v(xmacro.xarray.xword10.xcell10.db)={0*vdd} v(xmacro.xarray.xword10.xcell11.d)={1*vdd} v(xmacro.xarray.xword10.xcell11.db)={0*vdd}
.ic v(xmacro.xarray.xword10.xcell12.d)={1*vdd} v(xmacro.xarray.xword10.xcell12.db)={0*vdd} v(xmacro.xarray.xword10.xcell13.d)={0*vdd} v(xmacro.xarray.xword10.xcell13.db)={1*vdd} v(xmacro.xarray.xword10.xcell14.d)={0*vdd} v(xmacro.xarray.xword10.xcell14.db)={1*vdd} v(xmacro.xarray.xword10.xcell15.d)={1*vdd} v(xmacro.xarray.xword10.xcell15.db)={0*vdd}
* word 11: 3294
.ic v(xmacro.xarray.xword11.xcell0.d)={0*vdd} v(xmacro.xarray.xword11.xcell0.db)={1*vdd} v(xmacro.xarray.xword11.xcell1.d)={0*vdd} v(xmacro.xarray.xword11.xcell1.db)={1*vdd} v(xmacro.xarray.xword11.xcell2.d)={1*vdd} v(xmacro.xarray.xword11.xcell2.db)={0*vdd} v(xmacro.xarray.xword11.xcell3.d)={0*vdd} v(xmacro.xarray.xword11.xcell3.db)={1*vdd}
.ic v(xmacro.xarray.xword11.xcell4.d)={1*vdd} v(xmacro.xarray.xword11.xcell4.db)={0*vdd} v(xmacro.xarray.xword11.xcell5.d)={0*vdd} v(xmacro.xarray.xword11.xcell5.db)={1*vdd} v(xmacro.xarray.xword11.xcell6.d)={0*vdd} v(xmacro.xarray.xword11.xcell6.db)={1*vdd} v(xmacro.xarray.xword11.xcell7.d)={1*vdd} v(xmacro.xarray.xword11.xcell7.db)={0*vdd}
.ic v(xmacro.xarray.xword11.xcell8.d)={0*vdd} v(xmacro.xarray.xword11.xcell8.db)={1*vdd} v(xmacro.xarray.xword11.xcell9.d)={1*vdd} v(xmacro.xarray.xword11.xcell9.db)={0*vdd} v(xmacro.xarray.xword11.xcell10.d)={0*vdd} v(xmacro.xarray.xword11.xcell10.db)={1*vdd} v(xmacro.xarray.xword11.xcell11.d)={0*vdd} v(xmacro.xarray.xword11.xcell11.db)={1*vdd}
.ic v(xmacro.xarray.xword11.xcell12.d)={1*vdd} v(xmacro.xarray.xword11.xcell12.db)={0*vdd} v(xmacro.xarray.xword11.xcell13.d)={1*vdd} v(xmacro.xarray.xword11.xcell13.db)={0*vdd} v(xmacro.xarray.xword11.xcell14.d)={0*vdd} v(xmacro.xarray.xword11.xcell14.db)={1*vdd} v(xmacro.xarray.xword11.xcell15.d)={0*vdd} v(xmacro.xarray.xword11.xcell15.db)={1*vdd}
* word 12: 68CB
.ic v(xmacro.xarray.xword12.xcell0.d)={1*vdd} v(xmacro.xarray.xword12.xcell0.db)={0*vdd} v(xmacro.xarray.xword12.xcell1.d)={1*vdd} v(xmacro.xarray.xword12.xcell1.db)={0*vdd} v(xmacro.xarray.xword12.xcell2.d)={0*vdd} v(xmacro.xarray.xword12.xcell2.db)={1*vdd} v(xmacro.xarray.xword12.xcell3.d)={1*vdd} v(xmacro.xarray.xword12.xcell3.db)={0*vdd}
.ic v(xmacro.xarray.xword12.xcell4.d)={0*vdd} v(xmacro.xarray.xword12.xcell4.db)={1*vdd} v(xmacro.xarray.xword12.xcell5.d)={0*vdd} v(xmacro.xarray.xword12.xcell5.db)={1*vdd} v(xmacro.xarray.xword12.xcell6.d)={1*vdd} v(xmacro.xarray.xword12.xcell6.db)={0*vdd} v(xmacro.xarray.xword12.xcell7.d)={1*vdd} v(xmacro.xarray.xword12.xcell7.db)={0*vdd}
.ic v(xmacro.xarray.xword12.xcell8.d)={0*vdd} v(xmacro.xarray.xword12.xcell8.db)={1*vdd} v(xmacro.xarray.xword12.xcell9.d)={0*vdd} v(xmacro.xarray.xword12.xcell9.db)={1*vdd} v(xmacro.xarray.xword12.xcell10.d)={0*vdd} v(xmacro.xarray.xword12.xcell10.db)={1*vdd} v(xmacro.xarray.xword12.xcell11.d)={1*vdd} v(xmacro.xarray.xword12.xcell11.db)={0*vdd}
.ic v(xmacro.xarray.xword12.xcell12.d)={0*vdd} v(xmacro.xarray.xword12.xcell12.db)={1*vdd} v(xmacro.xarray.xword12.xcell13.d)={1*vdd} v(xmacro.xarray.xword12.xcell13.db)={0*vdd} v(xmacro.xarray.xword12.xcell14.d)={1*vdd} v(xmacro.xarray.xword12.xcell14.db)={0*vdd} v(xmacro.xarray.xword12.xcell15.d)={0*vdd} v(xmacro.xarray.xword12.xcell15.db)={1*vdd}
* word 13: CF02
.ic v(xmacro.xarray.xword13.xcell0.d)={0*vdd} v(xmacro.xarray.xword13.xcell0.db)={1*vdd} v(xmacro.xarray.xword13.xcell1.d)={1*vdd} v(xmacro.xarray.xword13.xcell1.db)={0*vdd} v(xmacro.xarray.xword13.xcell2.d)={0*vdd} v(xmacro.xarray.xword13.xcell2.db)={1*vdd} v(xmacro.xarray.xword13.xcell3.d)={0*vdd} v(xmacro.xarray.xword13.xcell3.db)={1*vdd}
.ic v(xmacro.xarray.xword13.xcell4.d)={0*vdd} v(xmacro.xarray.xword13.xcell4.db)={1*vdd} v(xmacro.xarray.xword13.xcell5.d)={0*vdd} v(xmacro.xarray.xword13.xcell5.db)={1*vdd} v(xmacro.xarray.xword13.xcell6.d)={0*vdd} v(xmacro.xarray.xword13.xcell6.db)={1*vdd} v(xmacro.xarray.xword13.xcell7.d)={0*vdd} v(xmacro.xarray.xword13.xcell7.db)={1*vdd}
.ic v(xmacro.xarray.xword13.xcell8.d)={1*vdd} v(xmacro.xarray.xword13.xcell8.db)={0*vdd} v(xmacro.xarray.xword13.xcell9.d)={1*vdd} v(xmacro.xarray.xword13.xcell9.db)={0*vdd} v(xmacro.xarray.xword13.xcell10.d)={1*vdd} v(xmacro.xarray.xword13.xcell10.db)={0*vdd} v(xmacro.xarray.xword13.xcell11.d)={1*vdd} v(xmacro.xarray.xword13.xcell11.db)={0*vdd}
.ic v(xmacro.xarray.xword13.xcell12.d)={0*vdd} v(xmacro.xarray.xword13.xcell12.db)={1*vdd} v(xmacro.xarray.xword13.xcell13.d)={0*vdd} v(xmacro.xarray.xword13.xcell13.db)={1*vdd} v(xmacro.xarray.xword13.xcell14.d)={1*vdd} v(xmacro.xarray.xword13.xcell14.db)={0*vdd} v(xmacro.xarray.xword13.xcell15.d)={1*vdd} v(xmacro.xarray.xword13.xcell15.db)={0*vdd}
* word 14: 3539
.ic v(xmacro.xarray.xword14.xcell0.d)={1*vdd} v(xmacro.xarray.xword14.xcell0.db)={0*vdd} v(xmacro.xarray.xword14.xcell1.d)={0*vdd} v(xmacro.xarray.xword14.xcell1.db)={1*vdd} v(xmacro.xarray.xword14.xcell2.d)={0*vdd} v(xmacro.xarray.xword14.xcell2.db)={1*vdd} v(xmacro.xarray.xword14.xcell3.d)={1*vdd} v(xmacro.xarray.xword14.xcell3.db)={0*vdd}
.ic v(xmacro.xarray.xword14.xcell4.d)={1*vdd} v(xmacro.xarray.xword14.xcell4.db)={0*vdd} v(xmacro.xarray.xword14.xcell5.d)={1*vdd} v(xmacro.xarray.xword14.xcell5.db)={0*vdd} v(xmacro.xarray.xword14.xcell6.d)={0*vdd} v(xmacro.xarray.xword14.xcell6.db)={1*vdd} v(xmacro.xarray.xword14.xcell7.d)={0*vdd} v(xmacro.xarray.xword14.xcell7.db)={1*vdd}
.ic v(xmacro.xarray.xword14.xcell8.d)={1*vdd} v(xmacro.xarray.xword14.xcell8.db)={0*vdd} v(xmacro.xarray.xword14.xcell9.d)={0*vdd} v(xmacro.xarray.xword14.xcell9.db)={1*vdd} v(xmacro.xarray.xword14.xcell10.d)={1*vdd} v(xmacro.xarray.xword14.xcell10.db)={0*vdd} v(xmacro.xarray.xword14.xcell11.d)={0*vdd} v(xmacro.xarray.xword14.xcell11.db)={1*vdd}
.ic v(xmacro.xarray.xword14.xcell12.d)={1*vdd} v(xmacro.xarray.xword14.xcell12.db)={0*vdd} v(xmacro.xarray.xword14.xcell13.d)={1*vdd} v(xmacro.xarray.xword14.xcell13.db)={0*vdd} v(xmacro.xarray.xword14.xcell14.d)={0*vdd} v(xmacro.xarray.xword14.xcell14.db)={1*vdd} v(xmacro.xarray.xword14.xcell15.d)={0*vdd} v(xmacro.xarray.xword14.xcell15.db)={1*vdd}
* word 15: 9B70
.ic v(xmacro.xarray.xword15.xcell0.d)={0*vdd} v(xmacro.xarray.xword15.xcell0.db)={1*vdd} v(xmacro.xarray.xword15.xcell1.d)={0*vdd} v(xmacro.xarray.xword15.xcell1.db)={1*vdd} v(xmacro.xarray.xword15.xcell2.d)={0*vdd} v(xmacro.xarray.xword15.xcell2.db)={1*vdd} v(xmacro.xarray.xword15.xcell3.d)={0*vdd} v(xmacro.xarray.xword15.xcell3.db)={1*vdd}
.ic v(xmacro.xarray.xword15.xcell4.d)={1*vdd} v(xmacro.xarray.xword15.xcell4.db)={0*vdd} v(xmacro.xarray.xword15.xcell5.d)={1*vdd} v(xmacro.xarray.xword15.xcell5.db)={0*vdd} v(xmacro.xarray.xword15.xcell6.d)={1*vdd} v(xmacro.xarray.xword15.xcell6.db)={0*vdd} v(xmacro.xarray.xword15.xcell7.d)={0*vdd} v(xmacro.xarray.xword15.xcell7.db)={1*vdd}
.ic v(xmacro.xarray.xword15.xcell8.d)={1*vdd} v(xmacro.xarray.xword15.xcell8.db)={0*vdd} v(xmacro.xarray.xword15.xcell9.d)={1*vdd} v(xmacro.xarray.xword15.xcell9.db)={0*vdd} v(xmacro.xarray.xword15.xcell10.d)={0*vdd} v(xmacro.xarray.xword15.xcell10.db)={1*vdd} v(xmacro.xarray.xword15.xcell11.d)={1*vdd} v(xmacro.xarray.xword15.xcell11.db)={0*vdd}
.ic v(xmacro.xarray.xword15.xcell12.d)={1*vdd} v(xmacro.xarray.xword15.xcell12.db)={0*vdd} v(xmacro.xarray.xword15.xcell13.d)={0*vdd} v(xmacro.xarray.xword15.xcell13.db)={1*vdd} v(xmacro.xarray.xword15.xcell14.d)={0*vdd} v(xmacro.xarray.xword15.xcell14.db)={1*vdd} v(xmacro.xarray.xword15.xcell15.d)={1*vdd} v(xmacro.xarray.xword15.xcell15.db)={0*vdd}
