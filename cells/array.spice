* ============================================================================
* array.spice  32 x 16 bitcells, tap rows and wordline drivers
* ============================================================================
* Three levels, as the layout is drawn: a row is 32 cells on one wordline,
* with bl and blb of each column; a tap row is 32 tap cells; the array is 16
* rows between two tap rows, with one wordline driver a row. The tap row's
* metal joins vssa, the cells' source rail, to vss, so the array gives both
* one net. Node names q and qb of each cell are those that
* benches/array_state.ic sets.

.subckt row
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl vdd vssa vss
xcell0 bl0 blb0 wl vdd vssa vss bitcell
xcell1 bl1 blb1 wl vdd vssa vss bitcell
xcell2 bl2 blb2 wl vdd vssa vss bitcell
xcell3 bl3 blb3 wl vdd vssa vss bitcell
xcell4 bl4 blb4 wl vdd vssa vss bitcell
xcell5 bl5 blb5 wl vdd vssa vss bitcell
xcell6 bl6 blb6 wl vdd vssa vss bitcell
xcell7 bl7 blb7 wl vdd vssa vss bitcell
xcell8 bl8 blb8 wl vdd vssa vss bitcell
xcell9 bl9 blb9 wl vdd vssa vss bitcell
xcell10 bl10 blb10 wl vdd vssa vss bitcell
xcell11 bl11 blb11 wl vdd vssa vss bitcell
xcell12 bl12 blb12 wl vdd vssa vss bitcell
xcell13 bl13 blb13 wl vdd vssa vss bitcell
xcell14 bl14 blb14 wl vdd vssa vss bitcell
xcell15 bl15 blb15 wl vdd vssa vss bitcell
xcell16 bl16 blb16 wl vdd vssa vss bitcell
xcell17 bl17 blb17 wl vdd vssa vss bitcell
xcell18 bl18 blb18 wl vdd vssa vss bitcell
xcell19 bl19 blb19 wl vdd vssa vss bitcell
xcell20 bl20 blb20 wl vdd vssa vss bitcell
xcell21 bl21 blb21 wl vdd vssa vss bitcell
xcell22 bl22 blb22 wl vdd vssa vss bitcell
xcell23 bl23 blb23 wl vdd vssa vss bitcell
xcell24 bl24 blb24 wl vdd vssa vss bitcell
xcell25 bl25 blb25 wl vdd vssa vss bitcell
xcell26 bl26 blb26 wl vdd vssa vss bitcell
xcell27 bl27 blb27 wl vdd vssa vss bitcell
xcell28 bl28 blb28 wl vdd vssa vss bitcell
xcell29 bl29 blb29 wl vdd vssa vss bitcell
xcell30 bl30 blb30 wl vdd vssa vss bitcell
xcell31 bl31 blb31 wl vdd vssa vss bitcell
.ends row

.subckt taps
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ vdd vssa vss
xtap0 vdd vssa vss bl0 blb0 tap_row
xtap1 vdd vssa vss bl1 blb1 tap_row
xtap2 vdd vssa vss bl2 blb2 tap_row
xtap3 vdd vssa vss bl3 blb3 tap_row
xtap4 vdd vssa vss bl4 blb4 tap_row
xtap5 vdd vssa vss bl5 blb5 tap_row
xtap6 vdd vssa vss bl6 blb6 tap_row
xtap7 vdd vssa vss bl7 blb7 tap_row
xtap8 vdd vssa vss bl8 blb8 tap_row
xtap9 vdd vssa vss bl9 blb9 tap_row
xtap10 vdd vssa vss bl10 blb10 tap_row
xtap11 vdd vssa vss bl11 blb11 tap_row
xtap12 vdd vssa vss bl12 blb12 tap_row
xtap13 vdd vssa vss bl13 blb13 tap_row
xtap14 vdd vssa vss bl14 blb14 tap_row
xtap15 vdd vssa vss bl15 blb15 tap_row
xtap16 vdd vssa vss bl16 blb16 tap_row
xtap17 vdd vssa vss bl17 blb17 tap_row
xtap18 vdd vssa vss bl18 blb18 tap_row
xtap19 vdd vssa vss bl19 blb19 tap_row
xtap20 vdd vssa vss bl20 blb20 tap_row
xtap21 vdd vssa vss bl21 blb21 tap_row
xtap22 vdd vssa vss bl22 blb22 tap_row
xtap23 vdd vssa vss bl23 blb23 tap_row
xtap24 vdd vssa vss bl24 blb24 tap_row
xtap25 vdd vssa vss bl25 blb25 tap_row
xtap26 vdd vssa vss bl26 blb26 tap_row
xtap27 vdd vssa vss bl27 blb27 tap_row
xtap28 vdd vssa vss bl28 blb28 tap_row
xtap29 vdd vssa vss bl29 blb29 tap_row
xtap30 vdd vssa vss bl30 blb30 tap_row
xtap31 vdd vssa vss bl31 blb31 tap_row
.ends taps

.subckt array
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ wl_en vdd vss

* wordline drivers
xdriver0 sel0 wl_en wl0 vdd vss wl_driver
xdriver1 sel1 wl_en wl1 vdd vss wl_driver
xdriver2 sel2 wl_en wl2 vdd vss wl_driver
xdriver3 sel3 wl_en wl3 vdd vss wl_driver
xdriver4 sel4 wl_en wl4 vdd vss wl_driver
xdriver5 sel5 wl_en wl5 vdd vss wl_driver
xdriver6 sel6 wl_en wl6 vdd vss wl_driver
xdriver7 sel7 wl_en wl7 vdd vss wl_driver
xdriver8 sel8 wl_en wl8 vdd vss wl_driver
xdriver9 sel9 wl_en wl9 vdd vss wl_driver
xdriver10 sel10 wl_en wl10 vdd vss wl_driver
xdriver11 sel11 wl_en wl11 vdd vss wl_driver
xdriver12 sel12 wl_en wl12 vdd vss wl_driver
xdriver13 sel13 wl_en wl13 vdd vss wl_driver
xdriver14 sel14 wl_en wl14 vdd vss wl_driver
xdriver15 sel15 wl_en wl15 vdd vss wl_driver

* rows
xrow0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl0 vdd vss vss row
xrow1
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl1 vdd vss vss row
xrow2
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl2 vdd vss vss row
xrow3
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl3 vdd vss vss row
xrow4
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl4 vdd vss vss row
xrow5
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl5 vdd vss vss row
xrow6
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl6 vdd vss vss row
xrow7
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl7 vdd vss vss row
xrow8
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl8 vdd vss vss row
xrow9
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl9 vdd vss vss row
xrow10
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl10 vdd vss vss row
xrow11
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl11 vdd vss vss row
xrow12
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl12 vdd vss vss row
xrow13
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl13 vdd vss vss row
xrow14
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl14 vdd vss vss row
xrow15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ wl15 vdd vss vss row

* tap rows
xtaps0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ vdd vss vss taps
xtaps1
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ vdd vss vss taps
.ends array
