# Code sweep over mismatch

Written by bench/sweep_full.tcl from the runs of `make sweep-full` (codes 0 to 255, mismatch seed 7, extracted attenuator) on commit c7e0cae with uncommitted changes. It gates nothing.

| Corner | Samples | Row | Limit (dB) | Worst (dB) | Worst sample | Samples within |
|---|---|---|---|---|---|---|
| tt | 25 | err_0_63 (codes 0 to 63) | 0.3 | 0.1612 | 70014 | 25 of 25 |
| tt | 25 | err_0_127 (codes 0 to 127) | 1.0 | 0.2280 | 70025 | 25 of 25 |
| tt | 25 | err_128_191 (codes 128 to 191, stretch) | 2.0 | 2.2974 | 70025 | 24 of 25 |
| ss_cold | 25 | err_0_63 (codes 0 to 63) | 0.3 | 0.2462 | 70014 | 25 of 25 |
| ss_cold | 25 | err_0_127 (codes 0 to 127) | 1.0 | 1.0177 | 70018 | 24 of 25 |
| ss_cold | 25 | err_128_191 (codes 128 to 191, stretch) | 2.0 | 2.4448 | 70025 | 24 of 25 |
| ss_hot | 25 | err_0_63 (codes 0 to 63) | 0.3 | 14.5134 | 70020 | 19 of 25 |
| ss_hot | 25 | err_0_127 (codes 0 to 127) | 1.0 | 30.4299 | 70007 | 17 of 25 |
| ss_hot | 25 | err_128_191 (codes 128 to 191, stretch) | 2.0 | 1.6846 | 70025 | 20 of 25 |
| ff_hot | 25 | err_0_63 (codes 0 to 63) | 0.3 | 0.1375 | 70014 | 25 of 25 |
| ff_hot | 25 | err_0_127 (codes 0 to 127) | 1.0 | 0.2024 | 70025 | 25 of 25 |
| ff_hot | 25 | err_128_191 (codes 128 to 191, stretch) | 2.0 | 2.1570 | 70025 | 24 of 25 |

Largest error of a single code. Codes 192 to 255 have no row, because out is then within 0.75 mV of its muted level.

| Corner | Codes | Error (dB) | Code | Sample |
|---|---|---|---|---|
| tt | 0 to 191 | -2.2974 | 191 | 70025 |
| tt | 192 to 255 | -37.2671 | 228 | 70025 |
| ss_cold | 0 to 191 | -2.4448 | 191 | 70025 |
| ss_cold | 192 to 255 | -39.0392 | 251 | 70007 |
| ss_hot | 0 to 191 | -37.6949 | 68 | 70020 |
| ss_hot | 192 to 255 | -40.7290 | 254 | 70010 |
| ff_hot | 0 to 191 | -2.1570 | 191 | 70025 |
| ff_hot | 192 to 255 | -45.2987 | 254 | 70016 |

At tt, 33 readings of codes 192 to 255 were at or below the muted level, so they have no finite error.
At ss_cold, 37 readings of codes 192 to 255 were at or below the muted level, so they have no finite error.
At ss_hot, 133 readings of codes 192 to 255 were at or below the muted level, so they have no finite error.
At ff_hot, 40 readings of codes 192 to 255 were at or below the muted level, so they have no finite error.
At tt, no run stopped.
At ss_cold, 22 of 25 runs stopped with a timestep too small and were started again from an operating point, 84 times in all.
At ss_hot, 20 of 25 runs stopped with a timestep too small and were started again from an operating point, 53 times in all.
At ff_hot, no run stopped.

Failures:

- tt sample 70025: err_128_191_db = 2.2974 dB, above 2.0 dB
- ss_cold sample 70018: err_0_127_db = 1.0177 dB, above 1.0 dB
- ss_cold sample 70025: err_128_191_db = 2.4448 dB, above 2.0 dB
- ss_hot sample 70003: err_0_63_db = 1.5123 dB, above 0.3 dB
- ss_hot sample 70003: err_0_127_db = 1.5123 dB, above 1.0 dB
- ss_hot sample 70004: err_0_63_db = 1.3941 dB, above 0.3 dB
- ss_hot sample 70004: err_0_127_db = 1.3941 dB, above 1.0 dB
- ss_hot sample 70006: err_128_191_db not given
- ss_hot sample 70006: code 170 error none (V(170) - Vmute is -0.07067910812 V is not positive, so code 170 has no finite error)
- ss_hot sample 70006: code 171 error none (V(171) - Vmute is -0.07112610811999998 V is not positive, so code 171 has no finite error)
- ss_hot sample 70006: code 172 error none (V(172) - Vmute is -0.07131170811999998 V is not positive, so code 172 has no finite error)
- ss_hot sample 70006: code 173 error none (V(173) - Vmute is -0.07137660812000002 V is not positive, so code 173 has no finite error)
- ss_hot sample 70006: code 174 error none (V(174) - Vmute is -0.07144610811999996 V is not positive, so code 174 has no finite error)
- ss_hot sample 70006: code 175 error none (V(175) - Vmute is -0.07149840811999997 V is not positive, so code 175 has no finite error)
- ss_hot sample 70006: code 176 error none (V(176) - Vmute is -0.07155880812000004 V is not positive, so code 176 has no finite error)
- ss_hot sample 70006: code 177 error none (V(177) - Vmute is -0.07161360811999995 V is not positive, so code 177 has no finite error)
- ss_hot sample 70006: code 178 error none (V(178) - Vmute is -0.07167950812000001 V is not positive, so code 178 has no finite error)
- ss_hot sample 70006: code 179 error none (V(179) - Vmute is -0.07171890812000004 V is not positive, so code 179 has no finite error)
- ss_hot sample 70006: code 180 error none (V(180) - Vmute is -0.07176980812 V is not positive, so code 180 has no finite error)
- ss_hot sample 70006: code 181 error none (V(181) - Vmute is -0.07181830812000001 V is not positive, so code 181 has no finite error)
- ss_hot sample 70006: code 182 error none (V(182) - Vmute is -0.07187260811999996 V is not positive, so code 182 has no finite error)
- ss_hot sample 70006: code 183 error none (V(183) - Vmute is -0.07190970811999997 V is not positive, so code 183 has no finite error)
- ss_hot sample 70006: code 184 error none (V(184) - Vmute is -0.07195860811999999 V is not positive, so code 184 has no finite error)
- ss_hot sample 70006: code 185 error none (V(185) - Vmute is -0.07199640811999997 V is not positive, so code 185 has no finite error)
- ss_hot sample 70007: err_0_63_db = 14.4548 dB, above 0.3 dB
- ss_hot sample 70007: err_0_127_db = 30.4299 dB, above 1.0 dB
- ss_hot sample 70008: err_128_191_db not given
- ss_hot sample 70008: code 156 error none (V(156) - Vmute is -0.07119065139000003 V is not positive, so code 156 has no finite error)
- ss_hot sample 70008: code 157 error none (V(157) - Vmute is -0.07153935139 V is not positive, so code 157 has no finite error)
- ss_hot sample 70008: code 158 error none (V(158) - Vmute is -0.07179675138999997 V is not positive, so code 158 has no finite error)
- ss_hot sample 70008: code 159 error none (V(159) - Vmute is -0.07190175138999999 V is not positive, so code 159 has no finite error)
- ss_hot sample 70008: code 160 error none (V(160) - Vmute is -0.07200445139 V is not positive, so code 160 has no finite error)
- ss_hot sample 70008: code 161 error none (V(161) - Vmute is -0.07210395139000003 V is not positive, so code 161 has no finite error)
- ss_hot sample 70008: code 162 error none (V(162) - Vmute is -0.07220875139000005 V is not positive, so code 162 has no finite error)
- ss_hot sample 70008: code 163 error none (V(163) - Vmute is -0.07228855139000001 V is not positive, so code 163 has no finite error)
- ss_hot sample 70008: code 164 error none (V(164) - Vmute is -0.07237985139000003 V is not positive, so code 164 has no finite error)
- ss_hot sample 70008: code 165 error none (V(165) - Vmute is -0.07246355139000005 V is not positive, so code 165 has no finite error)
- ss_hot sample 70008: code 166 error none (V(166) - Vmute is -0.07255025139000004 V is not positive, so code 166 has no finite error)
- ss_hot sample 70008: code 167 error none (V(167) - Vmute is -0.07262305139000003 V is not positive, so code 167 has no finite error)
- ss_hot sample 70008: code 168 error none (V(168) - Vmute is -0.07270675139000005 V is not positive, so code 168 has no finite error)
- ss_hot sample 70008: code 169 error none (V(169) - Vmute is -0.07277465139000006 V is not positive, so code 169 has no finite error)
- ss_hot sample 70008: code 170 error none (V(170) - Vmute is -0.07285865139000003 V is not positive, so code 170 has no finite error)
- ss_hot sample 70008: code 171 error none (V(171) - Vmute is -0.07291245139000002 V is not positive, so code 171 has no finite error)
- ss_hot sample 70008: code 172 error none (V(172) - Vmute is -0.07298275138999999 V is not positive, so code 172 has no finite error)
- ss_hot sample 70008: code 173 error none (V(173) - Vmute is -0.07304265138999999 V is not positive, so code 173 has no finite error)
- ss_hot sample 70008: code 174 error none (V(174) - Vmute is -0.07310925139000002 V is not positive, so code 174 has no finite error)
- ss_hot sample 70008: code 175 error none (V(175) - Vmute is -0.07316165138999997 V is not positive, so code 175 has no finite error)
- ss_hot sample 70008: code 176 error none (V(176) - Vmute is -0.07322145139000003 V is not positive, so code 176 has no finite error)
- ss_hot sample 70008: code 177 error none (V(177) - Vmute is -0.07327555138999997 V is not positive, so code 177 has no finite error)
- ss_hot sample 70008: code 178 error none (V(178) - Vmute is -0.07333645139 V is not positive, so code 178 has no finite error)
- ss_hot sample 70008: code 179 error none (V(179) - Vmute is -0.07337845138999999 V is not positive, so code 179 has no finite error)
- ss_hot sample 70008: code 180 error none (V(180) - Vmute is -0.07342865138999999 V is not positive, so code 180 has no finite error)
- ss_hot sample 70008: code 181 error none (V(181) - Vmute is -0.07347655138999998 V is not positive, so code 181 has no finite error)
- ss_hot sample 70008: code 182 error none (V(182) - Vmute is -0.07352855139000003 V is not positive, so code 182 has no finite error)
- ss_hot sample 70008: code 183 error none (V(183) - Vmute is -0.07356605139000005 V is not positive, so code 183 has no finite error)
- ss_hot sample 70008: code 184 error none (V(184) - Vmute is -0.07361595138999999 V is not positive, so code 184 has no finite error)
- ss_hot sample 70008: code 185 error none (V(185) - Vmute is -0.07365255139000004 V is not positive, so code 185 has no finite error)
- ss_hot sample 70008: code 186 error none (V(186) - Vmute is -0.07370655139000004 V is not positive, so code 186 has no finite error)
- ss_hot sample 70008: code 187 error none (V(187) - Vmute is -0.07373005139 V is not positive, so code 187 has no finite error)
- ss_hot sample 70008: code 188 error none (V(188) - Vmute is -0.07377165138999997 V is not positive, so code 188 has no finite error)
- ss_hot sample 70008: code 189 error none (V(189) - Vmute is -0.07380335139000005 V is not positive, so code 189 has no finite error)
- ss_hot sample 70008: code 190 error none (V(190) - Vmute is -0.07384405139000005 V is not positive, so code 190 has no finite error)
- ss_hot sample 70008: code 191 error none (V(191) - Vmute is -0.07387015138999997 V is not positive, so code 191 has no finite error)
- ss_hot sample 70010: err_0_63_db = 9.2854 dB, above 0.3 dB
- ss_hot sample 70010: err_0_127_db not given
- ss_hot sample 70010: code 108 error none (V(108) - Vmute is -0.057943318700000024 V is not positive, so code 108 has no finite error)
- ss_hot sample 70010: code 109 error none (V(109) - Vmute is -0.05885061869999997 V is not positive, so code 109 has no finite error)
- ss_hot sample 70010: code 110 error none (V(110) - Vmute is -0.059601118699999955 V is not positive, so code 110 has no finite error)
- ss_hot sample 70010: code 111 error none (V(111) - Vmute is -0.06020591870000003 V is not positive, so code 111 has no finite error)
- ss_hot sample 70010: code 112 error none (V(112) - Vmute is -0.06075061869999998 V is not positive, so code 112 has no finite error)
- ss_hot sample 70010: code 113 error none (V(113) - Vmute is -0.06131841869999999 V is not positive, so code 113 has no finite error)
- ss_hot sample 70010: code 114 error none (V(114) - Vmute is -0.061860718699999984 V is not positive, so code 114 has no finite error)
- ss_hot sample 70010: code 115 error none (V(115) - Vmute is -0.06237941869999997 V is not positive, so code 115 has no finite error)
- ss_hot sample 70010: code 116 error none (V(116) - Vmute is -0.06289291870000002 V is not positive, so code 116 has no finite error)
- ss_hot sample 70010: code 117 error none (V(117) - Vmute is -0.06338411870000005 V is not positive, so code 117 has no finite error)
- ss_hot sample 70010: code 118 error none (V(118) - Vmute is -0.06385301870000004 V is not positive, so code 118 has no finite error)
- ss_hot sample 70010: code 119 error none (V(119) - Vmute is -0.0643032187 V is not positive, so code 119 has no finite error)
- ss_hot sample 70010: code 120 error none (V(120) - Vmute is -0.0647453187 V is not positive, so code 120 has no finite error)
- ss_hot sample 70014: err_0_127_db not given
- ss_hot sample 70014: err_128_191_db not given
- ss_hot sample 70014: code 102 error none (V(102) - Vmute is -0.051821282360000054 V is not positive, so code 102 has no finite error)
- ss_hot sample 70014: code 103 error none (V(103) - Vmute is -0.05293918236000006 V is not positive, so code 103 has no finite error)
- ss_hot sample 70014: code 104 error none (V(104) - Vmute is -0.053820882360000044 V is not positive, so code 104 has no finite error)
- ss_hot sample 70014: code 105 error none (V(105) - Vmute is -0.05457598236000005 V is not positive, so code 105 has no finite error)
- ss_hot sample 70014: code 106 error none (V(106) - Vmute is -0.05529128236000003 V is not positive, so code 106 has no finite error)
- ss_hot sample 70014: code 107 error none (V(107) - Vmute is -0.05598158236000006 V is not positive, so code 107 has no finite error)
- ss_hot sample 70014: code 108 error none (V(108) - Vmute is -0.0566547823600001 V is not positive, so code 108 has no finite error)
- ss_hot sample 70014: code 109 error none (V(109) - Vmute is -0.057303582360000105 V is not positive, so code 109 has no finite error)
- ss_hot sample 70014: code 110 error none (V(110) - Vmute is -0.05791938236000005 V is not positive, so code 110 has no finite error)
- ss_hot sample 70014: code 111 error none (V(111) - Vmute is -0.05852238236000007 V is not positive, so code 111 has no finite error)
- ss_hot sample 70014: code 112 error none (V(112) - Vmute is -0.059097682360000015 V is not positive, so code 112 has no finite error)
- ss_hot sample 70014: code 113 error none (V(113) - Vmute is -0.05966518236000007 V is not positive, so code 113 has no finite error)
- ss_hot sample 70014: code 114 error none (V(114) - Vmute is -0.06020448236000009 V is not positive, so code 114 has no finite error)
- ss_hot sample 70014: code 115 error none (V(115) - Vmute is -0.06072648236 V is not positive, so code 115 has no finite error)
- ss_hot sample 70014: code 116 error none (V(116) - Vmute is -0.0612318823600001 V is not positive, so code 116 has no finite error)
- ss_hot sample 70014: code 117 error none (V(117) - Vmute is -0.06172328236000002 V is not positive, so code 117 has no finite error)
- ss_hot sample 70014: code 118 error none (V(118) - Vmute is -0.06218858236000002 V is not positive, so code 118 has no finite error)
- ss_hot sample 70014: code 119 error none (V(119) - Vmute is -0.06264148236 V is not positive, so code 119 has no finite error)
- ss_hot sample 70014: code 120 error none (V(120) - Vmute is -0.06309018236000008 V is not positive, so code 120 has no finite error)
- ss_hot sample 70014: code 121 error none (V(121) - Vmute is -0.06351408236 V is not positive, so code 121 has no finite error)
- ss_hot sample 70014: code 122 error none (V(122) - Vmute is -0.06392328236 V is not positive, so code 122 has no finite error)
- ss_hot sample 70014: code 123 error none (V(123) - Vmute is -0.06430808236000007 V is not positive, so code 123 has no finite error)
- ss_hot sample 70014: code 124 error none (V(124) - Vmute is -0.06468988236000006 V is not positive, so code 124 has no finite error)
- ss_hot sample 70014: code 125 error none (V(125) - Vmute is -0.06505438236000005 V is not positive, so code 125 has no finite error)
- ss_hot sample 70014: code 126 error none (V(126) - Vmute is -0.06540398236 V is not positive, so code 126 has no finite error)
- ss_hot sample 70014: code 127 error none (V(127) - Vmute is -0.06574178236000006 V is not positive, so code 127 has no finite error)
- ss_hot sample 70014: code 128 error none (V(128) - Vmute is -0.06611458236000001 V is not positive, so code 128 has no finite error)
- ss_hot sample 70014: code 129 error none (V(129) - Vmute is -0.06642238236000009 V is not positive, so code 129 has no finite error)
- ss_hot sample 70014: code 130 error none (V(130) - Vmute is -0.06673518236000009 V is not positive, so code 130 has no finite error)
- ss_hot sample 70014: code 131 error none (V(131) - Vmute is -0.06702178236 V is not positive, so code 131 has no finite error)
- ss_hot sample 70014: code 132 error none (V(132) - Vmute is -0.06730448236000008 V is not positive, so code 132 has no finite error)
- ss_hot sample 70014: code 133 error none (V(133) - Vmute is -0.06757648236000002 V is not positive, so code 133 has no finite error)
- ss_hot sample 70014: code 134 error none (V(134) - Vmute is -0.06783868236000001 V is not positive, so code 134 has no finite error)
- ss_hot sample 70014: code 135 error none (V(135) - Vmute is -0.06808938236000006 V is not positive, so code 135 has no finite error)
- ss_hot sample 70014: code 136 error none (V(136) - Vmute is -0.06833858236000001 V is not positive, so code 136 has no finite error)
- ss_hot sample 70014: code 137 error none (V(137) - Vmute is -0.06857218236000007 V is not positive, so code 137 has no finite error)
- ss_hot sample 70014: code 138 error none (V(138) - Vmute is -0.06880548236000006 V is not positive, so code 138 has no finite error)
- ss_hot sample 70014: code 139 error none (V(139) - Vmute is -0.06901508236000009 V is not positive, so code 139 has no finite error)
- ss_hot sample 70014: code 140 error none (V(140) - Vmute is -0.0692295823600001 V is not positive, so code 140 has no finite error)
- ss_hot sample 70017: err_0_63_db = 1.6611 dB, above 0.3 dB
- ss_hot sample 70017: err_0_127_db = 1.6611 dB, above 1.0 dB
- ss_hot sample 70019: err_0_127_db not given
- ss_hot sample 70019: err_128_191_db not given
- ss_hot sample 70019: code 72 error none (V(72) - Vmute is -0.007710070309999928 V is not positive, so code 72 has no finite error)
- ss_hot sample 70019: code 73 error none (V(73) - Vmute is -0.01033537030999998 V is not positive, so code 73 has no finite error)
- ss_hot sample 70019: code 74 error none (V(74) - Vmute is -0.012669570309999933 V is not positive, so code 74 has no finite error)
- ss_hot sample 70019: code 75 error none (V(75) - Vmute is -0.01488137030999992 V is not positive, so code 75 has no finite error)
- ss_hot sample 70019: code 76 error none (V(76) - Vmute is -0.01698607030999999 V is not positive, so code 76 has no finite error)
- ss_hot sample 70019: code 77 error none (V(77) - Vmute is -0.019043670309999983 V is not positive, so code 77 has no finite error)
- ss_hot sample 70019: code 78 error none (V(78) - Vmute is -0.020942870309999972 V is not positive, so code 78 has no finite error)
- ss_hot sample 70019: code 79 error none (V(79) - Vmute is -0.022860570309999995 V is not positive, so code 79 has no finite error)
- ss_hot sample 70019: code 80 error none (V(80) - Vmute is -0.024943470309999993 V is not positive, so code 80 has no finite error)
- ss_hot sample 70019: code 81 error none (V(81) - Vmute is -0.026738070309999973 V is not positive, so code 81 has no finite error)
- ss_hot sample 70019: code 82 error none (V(82) - Vmute is -0.028393670309999952 V is not positive, so code 82 has no finite error)
- ss_hot sample 70019: code 83 error none (V(83) - Vmute is -0.03005767030999995 V is not positive, so code 83 has no finite error)
- ss_hot sample 70019: code 84 error none (V(84) - Vmute is -0.03165417030999995 V is not positive, so code 84 has no finite error)
- ss_hot sample 70019: code 85 error none (V(85) - Vmute is -0.03320857030999991 V is not positive, so code 85 has no finite error)
- ss_hot sample 70019: code 86 error none (V(86) - Vmute is -0.03464187030999999 V is not positive, so code 86 has no finite error)
- ss_hot sample 70019: code 87 error none (V(87) - Vmute is -0.03608497030999991 V is not positive, so code 87 has no finite error)
- ss_hot sample 70019: code 88 error none (V(88) - Vmute is -0.03746327030999996 V is not positive, so code 88 has no finite error)
- ss_hot sample 70019: code 89 error none (V(89) - Vmute is -0.03880967030999993 V is not positive, so code 89 has no finite error)
- ss_hot sample 70019: code 90 error none (V(90) - Vmute is -0.04006007030999992 V is not positive, so code 90 has no finite error)
- ss_hot sample 70019: code 91 error none (V(91) - Vmute is -0.04130367030999993 V is not positive, so code 91 has no finite error)
- ss_hot sample 70019: code 92 error none (V(92) - Vmute is -0.042497770309999905 V is not positive, so code 92 has no finite error)
- ss_hot sample 70019: code 93 error none (V(93) - Vmute is -0.04365997030999991 V is not positive, so code 93 has no finite error)
- ss_hot sample 70019: code 94 error none (V(94) - Vmute is -0.04473677031000001 V is not positive, so code 94 has no finite error)
- ss_hot sample 70019: code 95 error none (V(95) - Vmute is -0.04581797031000001 V is not positive, so code 95 has no finite error)
- ss_hot sample 70019: code 96 error none (V(96) - Vmute is -0.04657867030999996 V is not positive, so code 96 has no finite error)
- ss_hot sample 70019: code 97 error none (V(97) - Vmute is -0.04760097030999999 V is not positive, so code 97 has no finite error)
- ss_hot sample 70019: code 98 error none (V(98) - Vmute is -0.04854247030999992 V is not positive, so code 98 has no finite error)
- ss_hot sample 70019: code 99 error none (V(99) - Vmute is -0.04948097030999998 V is not positive, so code 99 has no finite error)
- ss_hot sample 70019: code 100 error none (V(100) - Vmute is -0.05038947030999996 V is not positive, so code 100 has no finite error)
- ss_hot sample 70019: code 101 error none (V(101) - Vmute is -0.05126997030999991 V is not positive, so code 101 has no finite error)
- ss_hot sample 70019: code 102 error none (V(102) - Vmute is -0.05208637030999996 V is not positive, so code 102 has no finite error)
- ss_hot sample 70019: code 103 error none (V(103) - Vmute is -0.05290337030999992 V is not positive, so code 103 has no finite error)
- ss_hot sample 70019: code 104 error none (V(104) - Vmute is -0.053684170309999946 V is not positive, so code 104 has no finite error)
- ss_hot sample 70019: code 105 error none (V(105) - Vmute is -0.05444657031 V is not positive, so code 105 has no finite error)
- ss_hot sample 70019: code 106 error none (V(106) - Vmute is -0.05516247030999999 V is not positive, so code 106 has no finite error)
- ss_hot sample 70019: code 107 error none (V(107) - Vmute is -0.05586337030999999 V is not positive, so code 107 has no finite error)
- ss_hot sample 70019: code 108 error none (V(108) - Vmute is -0.056543470309999955 V is not positive, so code 108 has no finite error)
- ss_hot sample 70019: code 109 error none (V(109) - Vmute is -0.05720217030999997 V is not positive, so code 109 has no finite error)
- ss_hot sample 70019: code 110 error none (V(110) - Vmute is -0.05781667030999993 V is not positive, so code 110 has no finite error)
- ss_hot sample 70019: code 111 error none (V(111) - Vmute is -0.058428670309999986 V is not positive, so code 111 has no finite error)
- ss_hot sample 70019: code 112 error none (V(112) - Vmute is -0.05907667030999997 V is not positive, so code 112 has no finite error)
- ss_hot sample 70019: code 113 error none (V(113) - Vmute is -0.059651870309999966 V is not positive, so code 113 has no finite error)
- ss_hot sample 70019: code 114 error none (V(114) - Vmute is -0.06018877030999992 V is not positive, so code 114 has no finite error)
- ss_hot sample 70019: code 115 error none (V(115) - Vmute is -0.06071697031000001 V is not positive, so code 115 has no finite error)
- ss_hot sample 70019: code 116 error none (V(116) - Vmute is -0.061229370309999975 V is not positive, so code 116 has no finite error)
- ss_hot sample 70019: code 117 error none (V(117) - Vmute is -0.06172757030999998 V is not positive, so code 117 has no finite error)
- ss_hot sample 70019: code 118 error none (V(118) - Vmute is -0.06219107030999993 V is not positive, so code 118 has no finite error)
- ss_hot sample 70019: code 119 error none (V(119) - Vmute is -0.06264947031000001 V is not positive, so code 119 has no finite error)
- ss_hot sample 70019: code 120 error none (V(120) - Vmute is -0.06309457030999999 V is not positive, so code 120 has no finite error)
- ss_hot sample 70019: code 121 error none (V(121) - Vmute is -0.06352287030999992 V is not positive, so code 121 has no finite error)
- ss_hot sample 70019: code 122 error none (V(122) - Vmute is -0.06393207030999992 V is not positive, so code 122 has no finite error)
- ss_hot sample 70019: code 123 error none (V(123) - Vmute is -0.06432117030999995 V is not positive, so code 123 has no finite error)
- ss_hot sample 70019: code 124 error none (V(124) - Vmute is -0.06470617030999992 V is not positive, so code 124 has no finite error)
- ss_hot sample 70019: code 125 error none (V(125) - Vmute is -0.06507507030999993 V is not positive, so code 125 has no finite error)
- ss_hot sample 70019: code 126 error none (V(126) - Vmute is -0.06542337031 V is not positive, so code 126 has no finite error)
- ss_hot sample 70019: code 127 error none (V(127) - Vmute is -0.06576497030999995 V is not positive, so code 127 has no finite error)
- ss_hot sample 70019: code 128 error none (V(128) - Vmute is -0.06636207030999997 V is not positive, so code 128 has no finite error)
- ss_hot sample 70019: code 129 error none (V(129) - Vmute is -0.06666667030999995 V is not positive, so code 129 has no finite error)
- ss_hot sample 70019: code 130 error none (V(130) - Vmute is -0.06696727030999994 V is not positive, so code 130 has no finite error)
- ss_hot sample 70019: code 131 error none (V(131) - Vmute is -0.06724847030999992 V is not positive, so code 131 has no finite error)
- ss_hot sample 70019: code 132 error none (V(132) - Vmute is -0.06752457030999992 V is not positive, so code 132 has no finite error)
- ss_hot sample 70019: code 133 error none (V(133) - Vmute is -0.06779227031000001 V is not positive, so code 133 has no finite error)
- ss_hot sample 70019: code 134 error none (V(134) - Vmute is -0.06804687031000001 V is not positive, so code 134 has no finite error)
- ss_hot sample 70019: code 135 error none (V(135) - Vmute is -0.06829337030999993 V is not positive, so code 135 has no finite error)
- ss_hot sample 70019: code 136 error none (V(136) - Vmute is -0.06856547030999993 V is not positive, so code 136 has no finite error)
- ss_hot sample 70019: code 137 error none (V(137) - Vmute is -0.06879697030999998 V is not positive, so code 137 has no finite error)
- ss_hot sample 70019: code 138 error none (V(138) - Vmute is -0.06902657030999992 V is not positive, so code 138 has no finite error)
- ss_hot sample 70019: code 139 error none (V(139) - Vmute is -0.06923327030999993 V is not positive, so code 139 has no finite error)
- ss_hot sample 70019: code 140 error none (V(140) - Vmute is -0.06944547030999992 V is not positive, so code 140 has no finite error)
- ss_hot sample 70019: code 141 error none (V(141) - Vmute is -0.06964497030999994 V is not positive, so code 141 has no finite error)
- ss_hot sample 70019: code 142 error none (V(142) - Vmute is -0.06983787031 V is not positive, so code 142 has no finite error)
- ss_hot sample 70019: code 143 error none (V(143) - Vmute is -0.07002147030999994 V is not positive, so code 143 has no finite error)
- ss_hot sample 70019: code 144 error none (V(144) - Vmute is -0.07016967030999999 V is not positive, so code 144 has no finite error)
- ss_hot sample 70019: code 145 error none (V(145) - Vmute is -0.07034497030999998 V is not positive, so code 145 has no finite error)
- ss_hot sample 70019: code 146 error none (V(146) - Vmute is -0.07051547030999994 V is not positive, so code 146 has no finite error)
- ss_hot sample 70019: code 147 error none (V(147) - Vmute is -0.07067137030999993 V is not positive, so code 147 has no finite error)
- ss_hot sample 70019: code 148 error none (V(148) - Vmute is -0.07082877031000001 V is not positive, so code 148 has no finite error)
- ss_hot sample 70019: code 149 error none (V(149) - Vmute is -0.0709814703099999 V is not positive, so code 149 has no finite error)
- ss_hot sample 70019: code 150 error none (V(150) - Vmute is -0.07112807031000001 V is not positive, so code 150 has no finite error)
- ss_hot sample 70019: code 151 error none (V(151) - Vmute is -0.07126487030999995 V is not positive, so code 151 has no finite error)
- ss_hot sample 70019: code 152 error none (V(152) - Vmute is -0.07140327030999993 V is not positive, so code 152 has no finite error)
- ss_hot sample 70019: code 153 error none (V(153) - Vmute is -0.07153307031 V is not positive, so code 153 has no finite error)
- ss_hot sample 70019: code 154 error none (V(154) - Vmute is -0.07166817030999995 V is not positive, so code 154 has no finite error)
- ss_hot sample 70019: code 155 error none (V(155) - Vmute is -0.07177897030999991 V is not positive, so code 155 has no finite error)
- ss_hot sample 70019: code 156 error none (V(156) - Vmute is -0.07190027031000001 V is not positive, so code 156 has no finite error)
- ss_hot sample 70019: code 157 error none (V(157) - Vmute is -0.07201107030999998 V is not positive, so code 157 has no finite error)
- ss_hot sample 70019: code 158 error none (V(158) - Vmute is -0.07212267030999997 V is not positive, so code 158 has no finite error)
- ss_hot sample 70019: code 159 error none (V(159) - Vmute is -0.07222387031 V is not positive, so code 159 has no finite error)
- ss_hot sample 70019: code 160 error none (V(160) - Vmute is -0.07231227030999998 V is not positive, so code 160 has no finite error)
- ss_hot sample 70019: code 161 error none (V(161) - Vmute is -0.07241277030999993 V is not positive, so code 161 has no finite error)
- ss_hot sample 70019: code 162 error none (V(162) - Vmute is -0.07251517030999999 V is not positive, so code 162 has no finite error)
- ss_hot sample 70019: code 163 error none (V(163) - Vmute is -0.07259767030999997 V is not positive, so code 163 has no finite error)
- ss_hot sample 70019: code 164 error none (V(164) - Vmute is -0.07268887030999993 V is not positive, so code 164 has no finite error)
- ss_hot sample 70019: code 165 error none (V(165) - Vmute is -0.07277337030999997 V is not positive, so code 165 has no finite error)
- ss_hot sample 70019: code 166 error none (V(166) - Vmute is -0.07285907030999994 V is not positive, so code 166 has no finite error)
- ss_hot sample 70019: code 167 error none (V(167) - Vmute is -0.07293397030999993 V is not positive, so code 167 has no finite error)
- ss_hot sample 70019: code 168 error none (V(168) - Vmute is -0.07301437030999991 V is not positive, so code 168 has no finite error)
- ss_hot sample 70019: code 169 error none (V(169) - Vmute is -0.0730856703099999 V is not positive, so code 169 has no finite error)
- ss_hot sample 70019: code 170 error none (V(170) - Vmute is -0.07316787030999994 V is not positive, so code 170 has no finite error)
- ss_hot sample 70019: code 171 error none (V(171) - Vmute is -0.07322497030999997 V is not positive, so code 171 has no finite error)
- ss_hot sample 70019: code 172 error none (V(172) - Vmute is -0.07329547030999994 V is not positive, so code 172 has no finite error)
- ss_hot sample 70019: code 173 error none (V(173) - Vmute is -0.07335647030999992 V is not positive, so code 173 has no finite error)
- ss_hot sample 70019: code 174 error none (V(174) - Vmute is -0.07342227030999993 V is not positive, so code 174 has no finite error)
- ss_hot sample 70019: code 175 error none (V(175) - Vmute is -0.07347697031 V is not positive, so code 175 has no finite error)
- ss_hot sample 70019: code 176 error none (V(176) - Vmute is -0.07354237031 V is not positive, so code 176 has no finite error)
- ss_hot sample 70019: code 177 error none (V(177) - Vmute is -0.07359767030999997 V is not positive, so code 177 has no finite error)
- ss_hot sample 70019: code 178 error none (V(178) - Vmute is -0.07365797030999999 V is not positive, so code 178 has no finite error)
- ss_hot sample 70019: code 179 error none (V(179) - Vmute is -0.07370197030999992 V is not positive, so code 179 has no finite error)
- ss_hot sample 70019: code 180 error none (V(180) - Vmute is -0.07375247030999998 V is not positive, so code 180 has no finite error)
- ss_hot sample 70019: code 181 error none (V(181) - Vmute is -0.07380117031 V is not positive, so code 181 has no finite error)
- ss_hot sample 70019: code 182 error none (V(182) - Vmute is -0.07385207030999996 V is not positive, so code 182 has no finite error)
- ss_hot sample 70019: code 183 error none (V(183) - Vmute is -0.07389177030999994 V is not positive, so code 183 has no finite error)
- ss_hot sample 70019: code 184 error none (V(184) - Vmute is -0.07393817030999994 V is not positive, so code 184 has no finite error)
- ss_hot sample 70019: code 185 error none (V(185) - Vmute is -0.07397757030999996 V is not positive, so code 185 has no finite error)
- ss_hot sample 70019: code 186 error none (V(186) - Vmute is -0.07402967030999996 V is not positive, so code 186 has no finite error)
- ss_hot sample 70019: code 187 error none (V(187) - Vmute is -0.07405617031 V is not positive, so code 187 has no finite error)
- ss_hot sample 70019: code 188 error none (V(188) - Vmute is -0.07409767030999992 V is not positive, so code 188 has no finite error)
- ss_hot sample 70019: code 189 error none (V(189) - Vmute is -0.07413017030999991 V is not positive, so code 189 has no finite error)
- ss_hot sample 70019: code 190 error none (V(190) - Vmute is -0.07416977030999994 V is not positive, so code 190 has no finite error)
- ss_hot sample 70019: code 191 error none (V(191) - Vmute is -0.07419797030999997 V is not positive, so code 191 has no finite error)
- ss_hot sample 70020: err_0_63_db = 14.5134 dB, above 0.3 dB
- ss_hot sample 70020: err_0_127_db not given
- ss_hot sample 70020: err_128_191_db not given
- ss_hot sample 70020: code 69 error none (V(69) - Vmute is -0.0017535832899999715 V is not positive, so code 69 has no finite error)
- ss_hot sample 70020: code 70 error none (V(70) - Vmute is -0.004311883289999985 V is not positive, so code 70 has no finite error)
- ss_hot sample 70020: code 145 error none (V(145) - Vmute is -0.07133858328999998 V is not positive, so code 145 has no finite error)
- ss_hot sample 70020: code 146 error none (V(146) - Vmute is -0.07190528329000001 V is not positive, so code 146 has no finite error)
- ss_hot sample 70020: code 147 error none (V(147) - Vmute is -0.07217378329000002 V is not positive, so code 147 has no finite error)
- ss_hot sample 70020: code 148 error none (V(148) - Vmute is -0.07233998329000002 V is not positive, so code 148 has no finite error)
- ss_hot sample 70020: code 149 error none (V(149) - Vmute is -0.07249668329000003 V is not positive, so code 149 has no finite error)
- ss_hot sample 70020: code 150 error none (V(150) - Vmute is -0.07264598328999994 V is not positive, so code 150 has no finite error)
- ff_hot sample 70025: err_128_191_db = 2.1570 dB, above 2.0 dB
