magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 261 2614 582
<< pwell >>
rect 0 -17 2576 261
<< scnmos >>
rect 84 47 114 131
rect 184 47 214 131
rect 320 47 350 119
rect 456 47 486 119
rect 541 47 571 119
rect 636 47 666 151
rect 772 47 802 131
rect 908 47 938 119
rect 993 47 1023 119
rect 1096 47 1126 151
rect 1319 47 1349 119
rect 1455 47 1485 119
rect 1540 47 1570 119
rect 1635 47 1665 151
rect 1771 47 1801 131
rect 1907 47 1937 119
rect 1992 47 2022 119
rect 2095 47 2125 151
rect 2293 47 2323 177
rect 2388 47 2418 131
<< scpmoshvt >>
rect 84 369 114 497
rect 184 413 214 497
rect 320 413 350 497
rect 456 413 486 497
rect 541 413 571 497
rect 636 387 666 497
rect 772 413 802 497
rect 908 413 938 497
rect 993 413 1023 497
rect 1096 369 1126 497
rect 1319 413 1349 497
rect 1455 413 1485 497
rect 1540 413 1570 497
rect 1635 387 1665 497
rect 1771 413 1801 497
rect 1907 413 1937 497
rect 1992 413 2022 497
rect 2095 369 2125 497
rect 2293 325 2323 497
rect 2388 325 2418 497
<< ndiff >>
rect 27 47 84 67
rect 27 67 39 101
rect 27 101 84 131
rect 73 67 84 101
rect 114 47 184 67
rect 114 67 132 101
rect 114 101 184 131
rect 166 67 184 101
rect 214 47 264 67
rect 214 67 250 101
rect 214 101 264 131
rect 264 47 320 67
rect 264 101 320 119
rect 284 67 320 101
rect 350 47 456 67
rect 350 67 386 101
rect 350 101 456 119
rect 420 67 456 101
rect 486 47 541 119
rect 571 47 636 67
rect 571 67 586 101
rect 571 101 636 119
rect 586 119 636 151
rect 620 67 636 101
rect 666 47 716 67
rect 666 67 702 101
rect 666 101 716 151
rect 716 47 772 67
rect 716 101 772 131
rect 736 67 772 101
rect 802 47 852 67
rect 802 67 838 101
rect 802 101 852 131
rect 852 47 908 67
rect 852 101 908 119
rect 872 67 908 101
rect 938 47 993 119
rect 1023 47 1096 67
rect 1023 67 1042 101
rect 1023 101 1096 119
rect 1046 119 1096 151
rect 1076 67 1096 101
rect 1126 47 1183 67
rect 1126 67 1137 101
rect 1126 101 1183 151
rect 1171 67 1183 101
rect 1237 47 1319 67
rect 1237 67 1249 101
rect 1237 101 1319 119
rect 1283 67 1319 101
rect 1349 47 1455 67
rect 1349 67 1385 101
rect 1349 101 1455 119
rect 1419 67 1455 101
rect 1485 47 1540 119
rect 1570 47 1635 67
rect 1570 67 1585 101
rect 1570 101 1635 119
rect 1585 119 1635 151
rect 1619 67 1635 101
rect 1665 47 1715 67
rect 1665 67 1701 101
rect 1665 101 1715 151
rect 1715 47 1771 67
rect 1715 101 1771 131
rect 1735 67 1771 101
rect 1801 47 1851 67
rect 1801 67 1837 101
rect 1801 101 1851 131
rect 1851 47 1907 67
rect 1851 101 1907 119
rect 1871 67 1907 101
rect 1937 47 1992 119
rect 2022 47 2095 67
rect 2022 67 2041 101
rect 2022 101 2095 119
rect 2045 119 2095 151
rect 2075 67 2095 101
rect 2125 47 2182 67
rect 2125 67 2136 101
rect 2125 101 2182 151
rect 2170 67 2182 101
rect 2236 47 2293 67
rect 2236 67 2248 101
rect 2236 101 2293 177
rect 2282 67 2293 101
rect 2323 47 2373 67
rect 2323 67 2338 101
rect 2323 101 2373 177
rect 2372 67 2373 101
rect 2373 47 2388 131
rect 2418 47 2475 67
rect 2418 67 2429 101
rect 2418 101 2475 131
rect 2463 67 2475 101
<< pdiff >>
rect 27 369 84 443
rect 27 443 39 477
rect 27 477 84 497
rect 73 443 84 477
rect 114 369 164 443
rect 114 443 132 477
rect 114 477 164 497
rect 164 413 184 443
rect 164 477 184 497
rect 166 443 184 477
rect 214 413 320 443
rect 214 443 250 477
rect 214 477 320 497
rect 284 443 320 477
rect 350 413 456 443
rect 350 443 386 477
rect 350 477 456 497
rect 420 443 456 477
rect 486 413 541 497
rect 571 413 636 443
rect 571 443 586 477
rect 571 477 636 497
rect 586 387 636 413
rect 620 443 636 477
rect 666 387 716 443
rect 666 443 702 477
rect 666 477 716 497
rect 716 413 772 443
rect 716 477 772 497
rect 736 443 772 477
rect 802 413 908 443
rect 802 443 838 477
rect 802 477 908 497
rect 872 443 908 477
rect 938 413 993 497
rect 1023 413 1096 443
rect 1023 443 1042 477
rect 1023 477 1096 497
rect 1046 369 1096 413
rect 1076 443 1096 477
rect 1126 369 1183 443
rect 1126 443 1137 477
rect 1126 477 1183 497
rect 1171 443 1183 477
rect 1237 413 1319 443
rect 1237 443 1249 477
rect 1237 477 1319 497
rect 1283 443 1319 477
rect 1349 413 1455 443
rect 1349 443 1385 477
rect 1349 477 1455 497
rect 1419 443 1455 477
rect 1485 413 1540 497
rect 1570 413 1635 443
rect 1570 443 1585 477
rect 1570 477 1635 497
rect 1585 387 1635 413
rect 1619 443 1635 477
rect 1665 387 1715 443
rect 1665 443 1701 477
rect 1665 477 1715 497
rect 1715 413 1771 443
rect 1715 477 1771 497
rect 1735 443 1771 477
rect 1801 413 1907 443
rect 1801 443 1837 477
rect 1801 477 1907 497
rect 1871 443 1907 477
rect 1937 413 1992 497
rect 2022 413 2095 443
rect 2022 443 2041 477
rect 2022 477 2095 497
rect 2045 369 2095 413
rect 2075 443 2095 477
rect 2125 369 2182 443
rect 2125 443 2136 477
rect 2125 477 2182 497
rect 2170 443 2182 477
rect 2236 325 2293 443
rect 2236 443 2248 477
rect 2236 477 2293 497
rect 2282 443 2293 477
rect 2323 325 2388 443
rect 2323 443 2338 477
rect 2323 477 2388 497
rect 2372 443 2388 477
rect 2418 325 2475 443
rect 2418 443 2429 477
rect 2418 477 2475 497
rect 2463 443 2475 477
<< ndiffc >>
rect 39 67 73 101
rect 132 67 166 101
rect 250 67 284 101
rect 386 67 420 101
rect 586 67 620 101
rect 702 67 736 101
rect 838 67 872 101
rect 1042 67 1076 101
rect 1137 67 1171 101
rect 1249 67 1283 101
rect 1385 67 1419 101
rect 1585 67 1619 101
rect 1701 67 1735 101
rect 1837 67 1871 101
rect 2041 67 2075 101
rect 2136 67 2170 101
rect 2248 67 2282 101
rect 2338 67 2372 101
rect 2429 67 2463 101
<< pdiffc >>
rect 39 443 73 477
rect 132 443 166 477
rect 250 443 284 477
rect 386 443 420 477
rect 586 443 620 477
rect 702 443 736 477
rect 838 443 872 477
rect 1042 443 1076 477
rect 1137 443 1171 477
rect 1249 443 1283 477
rect 1385 443 1419 477
rect 1585 443 1619 477
rect 1701 443 1735 477
rect 1837 443 1871 477
rect 2041 443 2075 477
rect 2136 443 2170 477
rect 2248 443 2282 477
rect 2338 443 2372 477
rect 2429 443 2463 477
<< poly >>
rect 84 21 114 47
rect 84 131 114 169
rect 84 169 98 203
rect 84 203 114 369
rect 84 497 114 523
rect 114 153 142 169
rect 114 203 142 219
rect 132 169 142 203
rect 156 259 210 275
rect 156 275 166 309
rect 156 309 210 325
rect 184 21 214 47
rect 184 131 214 259
rect 184 325 214 413
rect 184 497 214 523
rect 200 275 210 309
rect 210 259 214 325
rect 302 147 368 157
rect 302 157 318 191
rect 302 191 368 201
rect 308 243 362 289
rect 308 289 362 305
rect 308 305 318 339
rect 308 339 362 355
rect 320 21 350 47
rect 320 119 350 147
rect 320 355 350 413
rect 320 497 350 523
rect 352 157 368 191
rect 352 305 362 339
rect 362 243 486 273
rect 444 315 498 331
rect 444 331 454 365
rect 444 365 498 381
rect 456 21 486 47
rect 456 119 486 243
rect 456 381 486 413
rect 456 497 486 523
rect 488 331 498 365
rect 540 269 594 285
rect 540 285 550 319
rect 540 319 594 335
rect 541 21 571 47
rect 541 119 571 269
rect 541 335 571 413
rect 541 497 571 523
rect 584 285 594 319
rect 624 173 678 189
rect 624 189 634 223
rect 624 223 678 239
rect 636 21 666 47
rect 636 151 666 173
rect 636 239 666 387
rect 636 497 666 523
rect 668 189 678 223
rect 754 321 820 331
rect 754 331 770 365
rect 754 365 820 375
rect 772 21 802 47
rect 772 131 802 279
rect 772 375 802 413
rect 772 497 802 523
rect 802 249 938 279
rect 804 331 820 365
rect 896 141 950 157
rect 896 157 906 191
rect 896 191 950 207
rect 896 279 950 289
rect 896 289 950 305
rect 896 305 906 339
rect 896 339 950 355
rect 908 21 938 47
rect 908 119 938 141
rect 908 355 938 413
rect 908 497 938 523
rect 938 249 950 279
rect 940 157 950 191
rect 940 305 950 339
rect 992 269 1046 285
rect 992 285 1002 319
rect 992 319 1046 335
rect 993 21 1023 47
rect 993 119 1023 269
rect 993 335 1023 413
rect 993 497 1023 523
rect 1036 285 1046 319
rect 1084 173 1138 189
rect 1084 189 1094 223
rect 1084 223 1138 239
rect 1096 21 1126 47
rect 1096 151 1126 173
rect 1096 239 1126 369
rect 1096 497 1126 523
rect 1128 189 1138 223
rect 1301 147 1367 157
rect 1301 157 1317 191
rect 1301 191 1367 201
rect 1307 243 1361 289
rect 1307 289 1361 305
rect 1307 305 1317 339
rect 1307 339 1361 355
rect 1319 21 1349 47
rect 1319 119 1349 147
rect 1319 355 1349 413
rect 1319 497 1349 523
rect 1351 157 1367 191
rect 1351 305 1361 339
rect 1361 243 1485 273
rect 1443 315 1497 331
rect 1443 331 1453 365
rect 1443 365 1497 381
rect 1455 21 1485 47
rect 1455 119 1485 243
rect 1455 381 1485 413
rect 1455 497 1485 523
rect 1487 331 1497 365
rect 1539 269 1593 285
rect 1539 285 1549 319
rect 1539 319 1593 335
rect 1540 21 1570 47
rect 1540 119 1570 269
rect 1540 335 1570 413
rect 1540 497 1570 523
rect 1583 285 1593 319
rect 1623 173 1677 189
rect 1623 189 1633 223
rect 1623 223 1677 239
rect 1635 21 1665 47
rect 1635 151 1665 173
rect 1635 239 1665 387
rect 1635 497 1665 523
rect 1667 189 1677 223
rect 1753 321 1819 331
rect 1753 331 1769 365
rect 1753 365 1819 375
rect 1771 21 1801 47
rect 1771 131 1801 279
rect 1771 375 1801 413
rect 1771 497 1801 523
rect 1801 249 1937 279
rect 1803 331 1819 365
rect 1895 141 1949 157
rect 1895 157 1905 191
rect 1895 191 1949 207
rect 1895 279 1949 289
rect 1895 289 1949 305
rect 1895 305 1905 339
rect 1895 339 1949 355
rect 1907 21 1937 47
rect 1907 119 1937 141
rect 1907 355 1937 413
rect 1907 497 1937 523
rect 1937 249 1949 279
rect 1939 157 1949 191
rect 1939 305 1949 339
rect 1991 269 2045 285
rect 1991 285 2001 319
rect 1991 319 2045 335
rect 1992 21 2022 47
rect 1992 119 2022 269
rect 1992 335 2022 413
rect 1992 497 2022 523
rect 2035 285 2045 319
rect 2083 173 2137 189
rect 2083 189 2093 223
rect 2083 223 2137 239
rect 2095 21 2125 47
rect 2095 151 2125 173
rect 2095 239 2125 369
rect 2095 497 2125 523
rect 2127 189 2137 223
rect 2179 214 2233 230
rect 2179 230 2189 264
rect 2179 264 2233 280
rect 2223 230 2233 264
rect 2233 232 2323 262
rect 2293 21 2323 47
rect 2293 177 2323 232
rect 2293 262 2323 325
rect 2293 497 2323 523
rect 2370 205 2424 221
rect 2370 221 2380 255
rect 2370 255 2424 271
rect 2388 21 2418 47
rect 2388 131 2418 205
rect 2388 271 2418 325
rect 2388 497 2418 523
rect 2414 221 2424 255
<< polycont >>
rect 98 169 132 203
rect 166 275 200 309
rect 318 157 352 191
rect 318 305 352 339
rect 454 331 488 365
rect 550 285 584 319
rect 634 189 668 223
rect 770 331 804 365
rect 906 157 940 191
rect 906 305 940 339
rect 1002 285 1036 319
rect 1094 189 1128 223
rect 1317 157 1351 191
rect 1317 305 1351 339
rect 1453 331 1487 365
rect 1549 285 1583 319
rect 1633 189 1667 223
rect 1769 331 1803 365
rect 1905 157 1939 191
rect 1905 305 1939 339
rect 2001 285 2035 319
rect 2093 189 2127 223
rect 2189 230 2223 264
rect 2380 221 2414 255
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 20 51 54 67
rect 20 67 39 101
rect 20 101 54 221
rect 20 255 54 443
rect 20 443 39 477
rect 20 477 54 493
rect 54 51 73 67
rect 54 101 73 117
rect 54 427 73 443
rect 54 477 73 493
rect 63 -17 121 17
rect 63 527 121 561
rect 98 153 132 169
rect 98 203 132 391
rect 132 17 166 67
rect 132 101 166 117
rect 132 427 166 443
rect 132 477 166 527
rect 155 -17 213 17
rect 155 527 213 561
rect 166 153 200 275
rect 166 309 200 391
rect 247 -17 305 17
rect 247 527 305 561
rect 250 51 284 67
rect 250 101 284 117
rect 250 117 284 443
rect 250 477 284 493
rect 318 141 352 157
rect 318 191 352 221
rect 318 289 352 305
rect 318 339 352 357
rect 339 -17 397 17
rect 339 527 397 561
rect 386 51 420 67
rect 386 101 420 117
rect 386 117 420 443
rect 386 477 420 493
rect 420 153 668 187
rect 431 -17 489 17
rect 431 527 489 561
rect 454 255 488 331
rect 454 365 488 381
rect 523 -17 581 17
rect 523 527 581 561
rect 550 269 584 285
rect 550 319 584 335
rect 584 285 736 319
rect 586 17 620 67
rect 586 101 620 117
rect 586 427 620 443
rect 586 477 620 527
rect 615 -17 673 17
rect 615 527 673 561
rect 634 187 668 189
rect 634 223 668 239
rect 702 51 736 67
rect 702 101 736 117
rect 702 117 736 285
rect 702 319 736 443
rect 702 477 736 493
rect 707 -17 765 17
rect 707 527 765 561
rect 770 255 804 331
rect 770 365 804 381
rect 799 -17 857 17
rect 799 527 857 561
rect 838 51 872 67
rect 838 101 872 117
rect 838 117 872 443
rect 838 477 872 493
rect 872 67 1008 101
rect 891 -17 949 17
rect 891 527 949 561
rect 906 141 940 157
rect 906 191 940 221
rect 906 289 940 305
rect 906 339 940 357
rect 974 101 1008 223
rect 983 -17 1041 17
rect 983 527 1041 561
rect 1002 269 1036 285
rect 1002 319 1036 335
rect 1008 189 1094 223
rect 1036 285 1196 289
rect 1036 289 1082 319
rect 1042 17 1076 67
rect 1042 101 1076 117
rect 1042 427 1076 443
rect 1042 477 1076 527
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1094 173 1128 189
rect 1094 223 1128 239
rect 1116 289 1196 319
rect 1137 51 1171 67
rect 1137 101 1171 117
rect 1137 427 1171 443
rect 1137 477 1171 493
rect 1162 117 1196 285
rect 1162 319 1196 427
rect 1167 -17 1225 17
rect 1167 527 1225 561
rect 1171 51 1196 117
rect 1171 427 1196 493
rect 1230 51 1264 67
rect 1230 67 1249 101
rect 1230 101 1264 289
rect 1230 323 1264 443
rect 1230 443 1249 477
rect 1230 477 1264 493
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1264 51 1283 67
rect 1264 101 1283 117
rect 1264 427 1283 443
rect 1264 477 1283 493
rect 1317 141 1351 157
rect 1317 191 1351 221
rect 1317 289 1351 305
rect 1317 339 1351 357
rect 1351 -17 1409 17
rect 1351 527 1409 561
rect 1385 51 1419 67
rect 1385 101 1419 117
rect 1385 117 1419 443
rect 1385 477 1419 493
rect 1419 153 1667 187
rect 1443 -17 1501 17
rect 1443 527 1501 561
rect 1453 255 1487 331
rect 1453 365 1487 381
rect 1535 -17 1593 17
rect 1535 527 1593 561
rect 1549 269 1583 285
rect 1549 319 1583 335
rect 1583 285 1735 319
rect 1585 17 1619 67
rect 1585 101 1619 117
rect 1585 427 1619 443
rect 1585 477 1619 527
rect 1627 -17 1685 17
rect 1627 527 1685 561
rect 1633 187 1667 189
rect 1633 223 1667 239
rect 1701 51 1735 67
rect 1701 101 1735 117
rect 1701 117 1735 285
rect 1701 319 1735 443
rect 1701 477 1735 493
rect 1719 -17 1777 17
rect 1719 527 1777 561
rect 1769 255 1803 331
rect 1769 365 1803 381
rect 1811 -17 1869 17
rect 1811 527 1869 561
rect 1837 51 1871 67
rect 1837 101 1871 117
rect 1837 117 1871 443
rect 1837 477 1871 493
rect 1871 67 2007 101
rect 1903 -17 1961 17
rect 1903 527 1961 561
rect 1905 141 1939 157
rect 1905 191 1939 221
rect 1905 289 1939 305
rect 1905 339 1939 357
rect 1973 101 2007 223
rect 1995 -17 2053 17
rect 1995 527 2053 561
rect 2001 269 2035 285
rect 2001 319 2035 335
rect 2007 189 2093 223
rect 2035 285 2195 319
rect 2041 17 2075 67
rect 2041 101 2075 117
rect 2041 427 2075 443
rect 2041 477 2075 527
rect 2087 -17 2145 17
rect 2087 527 2145 561
rect 2093 173 2127 189
rect 2093 223 2127 239
rect 2136 51 2170 67
rect 2136 101 2170 117
rect 2136 427 2170 443
rect 2136 477 2170 493
rect 2161 117 2195 230
rect 2161 230 2189 264
rect 2161 264 2195 285
rect 2161 319 2195 427
rect 2170 51 2195 117
rect 2170 427 2195 493
rect 2179 -17 2237 17
rect 2179 527 2237 561
rect 2195 214 2223 230
rect 2195 264 2223 280
rect 2248 51 2282 67
rect 2248 101 2282 117
rect 2248 427 2282 443
rect 2248 477 2282 493
rect 2257 117 2291 427
rect 2271 -17 2329 17
rect 2271 527 2329 561
rect 2282 51 2291 117
rect 2282 427 2291 493
rect 2338 17 2372 67
rect 2338 101 2372 117
rect 2338 427 2372 443
rect 2338 477 2372 527
rect 2363 -17 2421 17
rect 2363 527 2421 561
rect 2380 205 2414 221
rect 2380 255 2414 271
rect 2429 51 2463 67
rect 2429 101 2463 117
rect 2429 427 2463 443
rect 2429 477 2463 493
rect 2448 117 2482 357
rect 2448 391 2482 427
rect 2455 -17 2513 17
rect 2455 527 2513 561
rect 2463 51 2482 117
rect 2463 427 2482 493
rect 2547 -17 2576 17
rect 2547 527 2576 561
<< viali >>
rect 20 221 54 255
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 318 221 352 255
rect 318 357 352 391
rect 397 -17 431 17
rect 397 527 431 561
rect 454 221 488 255
rect 489 -17 523 17
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
rect 673 -17 707 17
rect 673 527 707 561
rect 765 -17 799 17
rect 765 527 799 561
rect 770 221 804 255
rect 857 -17 891 17
rect 857 527 891 561
rect 906 221 940 255
rect 906 357 940 391
rect 949 -17 983 17
rect 949 527 983 561
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 1082 289 1116 323
rect 1133 -17 1167 17
rect 1133 527 1167 561
rect 1225 -17 1259 17
rect 1225 527 1259 561
rect 1230 289 1264 323
rect 1317 -17 1351 17
rect 1317 221 1351 255
rect 1317 357 1351 391
rect 1317 527 1351 561
rect 1409 -17 1443 17
rect 1409 527 1443 561
rect 1453 221 1487 255
rect 1501 -17 1535 17
rect 1501 527 1535 561
rect 1593 -17 1627 17
rect 1593 527 1627 561
rect 1685 -17 1719 17
rect 1685 527 1719 561
rect 1769 221 1803 255
rect 1777 -17 1811 17
rect 1777 527 1811 561
rect 1869 -17 1903 17
rect 1869 527 1903 561
rect 1905 221 1939 255
rect 1905 357 1939 391
rect 1961 -17 1995 17
rect 1961 527 1995 561
rect 2053 -17 2087 17
rect 2053 527 2087 561
rect 2145 -17 2179 17
rect 2145 527 2179 561
rect 2237 -17 2271 17
rect 2237 527 2271 561
rect 2329 -17 2363 17
rect 2329 527 2363 561
rect 2380 221 2414 255
rect 2421 -17 2455 17
rect 2421 527 2455 561
rect 2448 357 2482 391
rect 2513 -17 2547 17
rect 2513 527 2547 561
<< metal1 >>
rect 0 -48 2576 -17
rect 0 -17 29 17
rect 0 17 2576 48
rect 0 496 2576 527
rect 0 527 29 561
rect 0 561 2576 592
rect 14 209 60 221
rect 14 221 20 255
rect 14 255 60 267
rect 54 221 60 255
rect 60 224 318 252
rect 63 -17 121 17
rect 63 527 121 561
rect 155 -17 213 17
rect 155 527 213 561
rect 247 -17 305 17
rect 247 527 305 561
rect 306 215 364 221
rect 306 221 318 224
rect 306 252 318 255
rect 306 255 364 261
rect 306 351 364 357
rect 306 357 318 391
rect 306 391 364 397
rect 339 -17 397 17
rect 339 527 397 561
rect 352 221 364 224
rect 352 224 454 252
rect 352 252 364 255
rect 352 357 364 391
rect 364 360 906 388
rect 431 -17 489 17
rect 431 527 489 561
rect 442 215 500 221
rect 442 221 454 224
rect 442 252 454 255
rect 442 255 500 261
rect 488 221 500 224
rect 488 224 770 252
rect 488 252 500 255
rect 523 -17 581 17
rect 523 527 581 561
rect 615 -17 673 17
rect 615 527 673 561
rect 707 -17 765 17
rect 707 527 765 561
rect 758 215 816 221
rect 758 221 770 224
rect 758 252 770 255
rect 758 255 816 261
rect 799 -17 857 17
rect 799 527 857 561
rect 804 221 816 224
rect 804 224 906 252
rect 804 252 816 255
rect 891 -17 949 17
rect 891 527 949 561
rect 894 215 952 221
rect 894 221 906 224
rect 894 252 906 255
rect 894 255 952 261
rect 894 351 952 357
rect 894 357 906 360
rect 894 388 906 391
rect 894 391 952 397
rect 940 221 952 224
rect 940 224 1317 252
rect 940 252 952 255
rect 940 357 952 360
rect 940 360 1317 388
rect 940 388 952 391
rect 983 -17 1041 17
rect 983 527 1041 561
rect 1070 283 1128 289
rect 1070 289 1082 323
rect 1070 323 1128 329
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1116 289 1128 323
rect 1128 292 1230 320
rect 1167 -17 1225 17
rect 1167 527 1225 561
rect 1218 283 1276 289
rect 1218 289 1230 292
rect 1218 320 1230 323
rect 1218 323 1276 329
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1264 289 1276 292
rect 1264 292 1276 320
rect 1264 320 1276 323
rect 1305 215 1363 221
rect 1305 221 1317 224
rect 1305 252 1317 255
rect 1305 255 1363 261
rect 1305 351 1363 357
rect 1305 357 1317 360
rect 1305 388 1317 391
rect 1305 391 1363 397
rect 1351 -17 1409 17
rect 1351 221 1363 224
rect 1351 224 1453 252
rect 1351 252 1363 255
rect 1351 357 1363 360
rect 1351 360 1905 388
rect 1351 388 1363 391
rect 1351 527 1409 561
rect 1441 215 1499 221
rect 1441 221 1453 224
rect 1441 252 1453 255
rect 1441 255 1499 261
rect 1443 -17 1501 17
rect 1443 527 1501 561
rect 1487 221 1499 224
rect 1487 224 1769 252
rect 1487 252 1499 255
rect 1535 -17 1593 17
rect 1535 527 1593 561
rect 1627 -17 1685 17
rect 1627 527 1685 561
rect 1719 -17 1777 17
rect 1719 527 1777 561
rect 1757 215 1815 221
rect 1757 221 1769 224
rect 1757 252 1769 255
rect 1757 255 1815 261
rect 1803 221 1815 224
rect 1803 224 1905 252
rect 1803 252 1815 255
rect 1811 -17 1869 17
rect 1811 527 1869 561
rect 1893 215 1951 221
rect 1893 221 1905 224
rect 1893 252 1905 255
rect 1893 255 1951 261
rect 1893 351 1951 357
rect 1893 357 1905 360
rect 1893 388 1905 391
rect 1893 391 1951 397
rect 1903 -17 1961 17
rect 1903 527 1961 561
rect 1939 221 1951 224
rect 1939 224 2380 252
rect 1939 252 1951 255
rect 1939 357 1951 360
rect 1939 360 2448 388
rect 1939 388 1951 391
rect 1995 -17 2053 17
rect 1995 527 2053 561
rect 2087 -17 2145 17
rect 2087 527 2145 561
rect 2179 -17 2237 17
rect 2179 527 2237 561
rect 2271 -17 2329 17
rect 2271 527 2329 561
rect 2363 -17 2421 17
rect 2363 527 2421 561
rect 2368 215 2426 221
rect 2368 221 2380 224
rect 2368 252 2380 255
rect 2368 255 2426 261
rect 2414 221 2426 224
rect 2414 224 2426 252
rect 2414 252 2426 255
rect 2442 345 2488 357
rect 2442 357 2448 360
rect 2442 388 2448 391
rect 2442 391 2488 403
rect 2455 -17 2513 17
rect 2455 527 2513 561
rect 2482 357 2488 360
rect 2482 360 2488 388
rect 2482 388 2488 391
rect 2547 -17 2576 17
rect 2547 527 2576 561
<< labels >>
flabel locali s 98 153 132 391 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 166 153 200 391 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali s 2257 51 2291 493 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
rlabel metal1 s 0 -48 2576 48 1 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 496 2576 592 1 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2576 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 2576 544
string MASKHINTS_NPC 0 195 2576 269 78 149 152 195 146 269 220 329 298 137 372 195 298 269 372 359 434 269 508 385 508 269 604 339 614 169 688 195 750 269 824 385 886 137 960 195 886 269 960 359 960 269 1056 339 1074 169 1148 195 1297 137 1371 195 1297 269 1371 359 1433 269 1507 385 1507 269 1603 339 1613 169 1687 195 1749 269 1823 385 1885 137 1959 195 1885 269 1959 359 1959 269 2055 339 2073 169 2147 195 2169 269 2243 284 2360 269 2434 275
string MASKHINTS_NSDM 0 -38 2576 203
string MASKHINTS_PSDM 0 271 2576 582
<< end >>
