* Pulkey ternary array
* Written by spice/make_levels.py; edit the script, not this file.

.subckt pulkey_ternary_array vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 cb head tl match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 done
xword0 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl0 cb head match0 pulkey_ternary_word
xword1 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl1 cb head match1 pulkey_ternary_word
xword2 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl2 cb head match2 pulkey_ternary_word
xword3 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl3 cb head match3 pulkey_ternary_word
xword4 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl4 cb head match4 pulkey_ternary_word
xword5 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl5 cb head match5 pulkey_ternary_word
xword6 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl6 cb head match6 pulkey_ternary_word
xword7 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl7 cb head match7 pulkey_ternary_word
xword8 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl8 cb head match8 pulkey_ternary_word
xword9 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl9 cb head match9 pulkey_ternary_word
xword10 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl10 cb head match10 pulkey_ternary_word
xword11 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl11 cb head match11 pulkey_ternary_word
xword12 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl12 cb head match12 pulkey_ternary_word
xword13 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl13 cb head match13 pulkey_ternary_word
xword14 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl14 cb head match14 pulkey_ternary_word
xword15 vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl15 cb head match15 pulkey_ternary_word
xreplica tl cb head done vdd vss pulkey_ternary_replica
.ends pulkey_ternary_array
