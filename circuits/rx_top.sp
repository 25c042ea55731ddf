.subckt rx_top padp padn os5 os4 os3 os2 os1 os0 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15
+ word16 word17 word18 word19 word20 word21 word22 word23 word24 word25 word26 word27 word28 word29 word30
+ word31 word32 word33 word34 word35 word36 word37 word38 word39 word40 word41 word42 word43 word44 word45
+ word46 word47 word48 word49 word50 word51 word52 word53 word54 word55 word56 word57 word58 word59 word60
+ word61 word62 word63 word64 word65 word66 word67 word68 word69 word70 word71 word72 word73 word74 word75
+ word76 word77 word78 word79 word80 word81 word82 word83 word84 word85 word86 word87 word88 word89 word90
+ word91 word92 word93 word94 word95 word96 word97 word98 word99 word100 word101 word102 word103 word104
+ word105 word106 word107 word108 word109 word110 word111 word112 word113 word114 word115 word116 word117
+ word118 word119 word120 word121 word122 word123 word124 word125 word126 word127 word128 word129 word130
+ word131 word132 word133 word134 word135
+ clk_word vcc vdd gnd

* LANE
* k4i stays inside the lane, where the two demux12 and the decimator use it.
xlane padp padn os5 os4 os3 os2 os1 os0 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ q0p q0n q1p q1n q2p q2n q3p q3n ep en k4ip k4in k2ip k2in k1ip k1in k1dp k1dn ibias vcc vdd gnd lane_top

* DESERIALISER
* deser_top takes lane bits 4 m + s on its input s. demux12 puts bits 4 m and
* 4 m + 2 on q0 and q1, and 4 m + 1 and 4 m + 3 on q2 and q3.
xdeser q0p q0n q2p q2n q1p q1n q3p q3n k2ip k2in k1ip k1in k1dp k1dn ep en
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15
+ word16 word17 word18 word19 word20 word21 word22 word23 word24 word25 word26 word27 word28 word29 word30
+ word31 word32 word33 word34 word35 word36 word37 word38 word39 word40 word41 word42 word43 word44 word45
+ word46 word47 word48 word49 word50 word51 word52 word53 word54 word55 word56 word57 word58 word59 word60
+ word61 word62 word63 word64 word65 word66 word67 word68 word69 word70 word71 word72 word73 word74 word75
+ word76 word77 word78 word79 word80 word81 word82 word83 word84 word85 word86 word87 word88 word89 word90
+ word91 word92 word93 word94 word95 word96 word97 word98 word99 word100 word101 word102 word103 word104
+ word105 word106 word107 word108 word109 word110 word111 word112 word113 word114 word115 word116 word117
+ word118 word119 word120 word121 word122 word123 word124 word125 word126 word127 word128 word129 word130
+ word131 word132 word133 word134 word135
+ clk_word ibias vcc vdd gnd deser_top

* WIRE ESTIMATES
xw_q0p q0p gnd cparasitic c=15f         $ demux12 to its demux14, 100 um
xw_q0n q0n gnd cparasitic c=15f
xw_q1p q1p gnd cparasitic c=15f
xw_q1n q1n gnd cparasitic c=15f
xw_q2p q2p gnd cparasitic c=15f
xw_q2n q2n gnd cparasitic c=15f
xw_q3p q3p gnd cparasitic c=15f
xw_q3n q3n gnd cparasitic c=15f
xw_ep ep gnd cparasitic c=15f           $ decimator to the edge shifter, 100 um
xw_en en gnd cparasitic c=15f
.ends rx_top
