* ============================================================================
* column_drawn.spice  Whole column of 256 rows with its periphery
* ============================================================================
* The tap rows tie vssa to vss, so every cell's vssa is on vss here.

.include bitcell.spice
.include tap_row.spice
.include precharge.spice
.include write_driver.spice
.include sense_amp.spice
.include wl_driver.spice

* ---- Sixteen rows between two tap rows --------------------------------------
.subckt column_group bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

xtap_low  vdd vss vss bl blb tap_row
xtap_high vdd vss vss bl blb tap_row

xcell0   bl blb wl0   vdd vss vss bitcell
xcell1   bl blb wl1   vdd vss vss bitcell
xcell2   bl blb wl2   vdd vss vss bitcell
xcell3   bl blb wl3   vdd vss vss bitcell
xcell4   bl blb wl4   vdd vss vss bitcell
xcell5   bl blb wl5   vdd vss vss bitcell
xcell6   bl blb wl6   vdd vss vss bitcell
xcell7   bl blb wl7   vdd vss vss bitcell
xcell8   bl blb wl8   vdd vss vss bitcell
xcell9   bl blb wl9   vdd vss vss bitcell
xcell10  bl blb wl10  vdd vss vss bitcell
xcell11  bl blb wl11  vdd vss vss bitcell
xcell12  bl blb wl12  vdd vss vss bitcell
xcell13  bl blb wl13  vdd vss vss bitcell
xcell14  bl blb wl14  vdd vss vss bitcell
xcell15  bl blb wl15  vdd vss vss bitcell

.ends column_group

* ---- Column -------------------------------------------------------------------
.subckt column_drawn pre_b wl_en sel we din sae dout dout_b bl blb wl wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27
+ wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46
+ wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 wl64 wl65
+ wl66 wl67 wl68 wl69 wl70 wl71 wl72 wl73 wl74 wl75 wl76 wl77 wl78 wl79 wl80 wl81 wl82 wl83 wl84
+ wl85 wl86 wl87 wl88 wl89 wl90 wl91 wl92 wl93 wl94 wl95 wl96 wl97 wl98 wl99 wl100 wl101 wl102 wl103
+ wl104 wl105 wl106 wl107 wl108 wl109 wl110 wl111 wl112 wl113 wl114 wl115 wl116 wl117 wl118 wl119
+ wl120 wl121 wl122 wl123 wl124 wl125 wl126 wl127 wl128 wl129 wl130 wl131 wl132 wl133 wl134 wl135
+ wl136 wl137 wl138 wl139 wl140 wl141 wl142 wl143 wl144 wl145 wl146 wl147 wl148 wl149 wl150 wl151
+ wl152 wl153 wl154 wl155 wl156 wl157 wl158 wl159 wl160 wl161 wl162 wl163 wl164 wl165 wl166 wl167
+ wl168 wl169 wl170 wl171 wl172 wl173 wl174 wl175 wl176 wl177 wl178 wl179 wl180 wl181 wl182 wl183
+ wl184 wl185 wl186 wl187 wl188 wl189 wl190 wl191 wl192 wl193 wl194 wl195 wl196 wl197 wl198 wl199
+ wl200 wl201 wl202 wl203 wl204 wl205 wl206 wl207 wl208 wl209 wl210 wl211 wl212 wl213 wl214 wl215
+ wl216 wl217 wl218 wl219 wl220 wl221 wl222 wl223 wl224 wl225 wl226 wl227 wl228 wl229 wl230 wl231
+ wl232 wl233 wl234 wl235 wl236 wl237 wl238 wl239 wl240 wl241 wl242 wl243 wl244 wl245 wl246 wl247
+ wl248 wl249 wl250 wl251 wl252 wl253 wl254 wl255 vdd vss

* periphery
xprecharge bl blb pre_b vdd precharge
xwrite     bl blb din we vdd vss write_driver
xsense     bl blb sae dout dout_b vdd vss sense_amp

* row 0's wordline driver
xwl_row0   sel wl_en wl vdd vss wl_driver

* groups of sixteen rows, row 0 nearest the periphery
xgroup0  bl blb wl wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column_group
xgroup1  bl blb wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 vdd vss column_group
xgroup2  bl blb wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 vdd vss column_group
xgroup3  bl blb wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd vss column_group
xgroup4  bl blb wl64 wl65 wl66 wl67 wl68 wl69 wl70 wl71 wl72 wl73 wl74 wl75 wl76 wl77 wl78 wl79 vdd vss column_group
xgroup5  bl blb wl80 wl81 wl82 wl83 wl84 wl85 wl86 wl87 wl88 wl89 wl90 wl91 wl92 wl93 wl94 wl95 vdd vss column_group
xgroup6  bl blb wl96 wl97 wl98 wl99 wl100 wl101 wl102 wl103 wl104 wl105 wl106 wl107 wl108 wl109 wl110 wl111 vdd vss column_group
xgroup7  bl blb wl112 wl113 wl114 wl115 wl116 wl117 wl118 wl119 wl120 wl121 wl122 wl123 wl124 wl125 wl126 wl127 vdd vss column_group
xgroup8  bl blb wl128 wl129 wl130 wl131 wl132 wl133 wl134 wl135 wl136 wl137 wl138 wl139 wl140 wl141 wl142 wl143 vdd vss column_group
xgroup9  bl blb wl144 wl145 wl146 wl147 wl148 wl149 wl150 wl151 wl152 wl153 wl154 wl155 wl156 wl157 wl158 wl159 vdd vss column_group
xgroup10 bl blb wl160 wl161 wl162 wl163 wl164 wl165 wl166 wl167 wl168 wl169 wl170 wl171 wl172 wl173 wl174 wl175 vdd vss column_group
xgroup11 bl blb wl176 wl177 wl178 wl179 wl180 wl181 wl182 wl183 wl184 wl185 wl186 wl187 wl188 wl189 wl190 wl191 vdd vss column_group
xgroup12 bl blb wl192 wl193 wl194 wl195 wl196 wl197 wl198 wl199 wl200 wl201 wl202 wl203 wl204 wl205 wl206 wl207 vdd vss column_group
xgroup13 bl blb wl208 wl209 wl210 wl211 wl212 wl213 wl214 wl215 wl216 wl217 wl218 wl219 wl220 wl221 wl222 wl223 vdd vss column_group
xgroup14 bl blb wl224 wl225 wl226 wl227 wl228 wl229 wl230 wl231 wl232 wl233 wl234 wl235 wl236 wl237 wl238 wl239 vdd vss column_group
xgroup15 bl blb wl240 wl241 wl242 wl243 wl244 wl245 wl246 wl247 wl248 wl249 wl250 wl251 wl252 wl253 wl254 wl255 vdd vss column_group

.ends column_drawn
