magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 261 2890 582
<< pwell >>
rect 0 -17 2852 261
<< scnmos >>
rect 84 47 114 131
rect 184 47 214 131
rect 320 47 350 119
rect 456 47 486 119
rect 586 47 616 151
rect 717 47 747 151
rect 853 47 883 119
rect 989 47 1019 119
rect 1110 47 1140 151
rect 1258 47 1288 151
rect 1481 47 1511 119
rect 1617 47 1647 119
rect 1747 47 1777 151
rect 1878 47 1908 151
rect 2014 47 2044 119
rect 2150 47 2180 119
rect 2271 47 2301 151
rect 2419 47 2449 151
rect 2617 47 2647 177
rect 2712 47 2742 131
<< scpmoshvt >>
rect 84 369 114 497
rect 184 413 214 497
rect 320 413 350 497
rect 456 413 486 497
rect 586 367 616 497
rect 717 347 747 497
rect 853 413 883 497
rect 989 413 1019 497
rect 1110 367 1140 497
rect 1258 327 1288 497
rect 1481 413 1511 497
rect 1617 413 1647 497
rect 1747 367 1777 497
rect 1878 347 1908 497
rect 2014 413 2044 497
rect 2150 413 2180 497
rect 2271 367 2301 497
rect 2419 327 2449 497
rect 2617 325 2647 497
rect 2712 325 2742 497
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
rect 486 47 586 119
rect 536 119 586 151
rect 616 47 717 67
rect 616 67 649 101
rect 616 101 717 151
rect 683 67 717 101
rect 747 47 797 67
rect 747 67 783 101
rect 747 101 797 151
rect 797 47 853 67
rect 797 101 853 119
rect 817 67 853 101
rect 883 47 989 67
rect 883 67 919 101
rect 883 101 989 119
rect 953 67 989 101
rect 1019 47 1110 119
rect 1060 119 1110 151
rect 1140 47 1258 67
rect 1140 67 1182 101
rect 1140 101 1258 151
rect 1216 67 1258 101
rect 1288 47 1345 67
rect 1288 67 1299 101
rect 1288 101 1345 151
rect 1333 67 1345 101
rect 1399 47 1481 67
rect 1399 67 1411 101
rect 1399 101 1481 119
rect 1445 67 1481 101
rect 1511 47 1617 67
rect 1511 67 1547 101
rect 1511 101 1617 119
rect 1581 67 1617 101
rect 1647 47 1747 119
rect 1697 119 1747 151
rect 1777 47 1878 67
rect 1777 67 1810 101
rect 1777 101 1878 151
rect 1844 67 1878 101
rect 1908 47 1958 67
rect 1908 67 1944 101
rect 1908 101 1958 151
rect 1958 47 2014 67
rect 1958 101 2014 119
rect 1978 67 2014 101
rect 2044 47 2150 67
rect 2044 67 2080 101
rect 2044 101 2150 119
rect 2114 67 2150 101
rect 2180 47 2271 119
rect 2221 119 2271 151
rect 2301 47 2419 67
rect 2301 67 2343 101
rect 2301 101 2419 151
rect 2377 67 2419 101
rect 2449 47 2506 67
rect 2449 67 2460 101
rect 2449 101 2506 151
rect 2494 67 2506 101
rect 2560 47 2617 67
rect 2560 67 2572 101
rect 2560 101 2617 177
rect 2606 67 2617 101
rect 2647 47 2697 67
rect 2647 67 2662 101
rect 2647 101 2697 177
rect 2696 67 2697 101
rect 2697 47 2712 131
rect 2742 47 2799 67
rect 2742 67 2753 101
rect 2742 101 2799 131
rect 2787 67 2799 101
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
rect 486 413 586 497
rect 536 367 586 413
rect 616 367 717 443
rect 616 443 649 477
rect 616 477 717 497
rect 667 347 717 367
rect 683 443 717 477
rect 747 347 797 443
rect 747 443 783 477
rect 747 477 797 497
rect 797 413 853 443
rect 797 477 853 497
rect 817 443 853 477
rect 883 413 989 443
rect 883 443 919 477
rect 883 477 989 497
rect 953 443 989 477
rect 1019 413 1110 497
rect 1060 367 1110 413
rect 1140 367 1258 443
rect 1140 443 1182 477
rect 1140 477 1258 497
rect 1208 327 1258 367
rect 1216 443 1258 477
rect 1288 327 1345 443
rect 1288 443 1299 477
rect 1288 477 1345 497
rect 1333 443 1345 477
rect 1399 413 1481 443
rect 1399 443 1411 477
rect 1399 477 1481 497
rect 1445 443 1481 477
rect 1511 413 1617 443
rect 1511 443 1547 477
rect 1511 477 1617 497
rect 1581 443 1617 477
rect 1647 413 1747 497
rect 1697 367 1747 413
rect 1777 367 1878 443
rect 1777 443 1810 477
rect 1777 477 1878 497
rect 1828 347 1878 367
rect 1844 443 1878 477
rect 1908 347 1958 443
rect 1908 443 1944 477
rect 1908 477 1958 497
rect 1958 413 2014 443
rect 1958 477 2014 497
rect 1978 443 2014 477
rect 2044 413 2150 443
rect 2044 443 2080 477
rect 2044 477 2150 497
rect 2114 443 2150 477
rect 2180 413 2271 497
rect 2221 367 2271 413
rect 2301 367 2419 443
rect 2301 443 2343 477
rect 2301 477 2419 497
rect 2369 327 2419 367
rect 2377 443 2419 477
rect 2449 327 2506 443
rect 2449 443 2460 477
rect 2449 477 2506 497
rect 2494 443 2506 477
rect 2560 325 2617 443
rect 2560 443 2572 477
rect 2560 477 2617 497
rect 2606 443 2617 477
rect 2647 325 2712 443
rect 2647 443 2662 477
rect 2647 477 2712 497
rect 2696 443 2712 477
rect 2742 325 2799 443
rect 2742 443 2753 477
rect 2742 477 2799 497
rect 2787 443 2799 477
<< ndiffc >>
rect 39 67 73 101
rect 132 67 166 101
rect 250 67 284 101
rect 386 67 420 101
rect 649 67 683 101
rect 783 67 817 101
rect 919 67 953 101
rect 1182 67 1216 101
rect 1299 67 1333 101
rect 1411 67 1445 101
rect 1547 67 1581 101
rect 1810 67 1844 101
rect 1944 67 1978 101
rect 2080 67 2114 101
rect 2343 67 2377 101
rect 2460 67 2494 101
rect 2572 67 2606 101
rect 2662 67 2696 101
rect 2753 67 2787 101
<< pdiffc >>
rect 39 443 73 477
rect 132 443 166 477
rect 250 443 284 477
rect 386 443 420 477
rect 649 443 683 477
rect 783 443 817 477
rect 919 443 953 477
rect 1182 443 1216 477
rect 1299 443 1333 477
rect 1411 443 1445 477
rect 1547 443 1581 477
rect 1810 443 1844 477
rect 1944 443 1978 477
rect 2080 443 2114 477
rect 2343 443 2377 477
rect 2460 443 2494 477
rect 2572 443 2606 477
rect 2662 443 2696 477
rect 2753 443 2787 477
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
rect 585 269 639 285
rect 585 285 595 319
rect 585 319 639 335
rect 586 21 616 47
rect 586 151 616 269
rect 586 335 616 367
rect 586 497 616 523
rect 629 285 639 319
rect 705 173 759 189
rect 705 189 715 223
rect 705 223 759 239
rect 717 21 747 47
rect 717 151 747 173
rect 717 239 747 347
rect 717 497 747 523
rect 749 189 759 223
rect 835 321 901 331
rect 835 331 851 365
rect 835 365 901 375
rect 853 21 883 47
rect 853 119 883 279
rect 853 375 883 413
rect 853 497 883 523
rect 883 249 1019 279
rect 885 331 901 365
rect 977 141 1031 157
rect 977 157 987 191
rect 977 191 1031 207
rect 977 279 1031 289
rect 977 289 1031 305
rect 977 305 987 339
rect 977 339 1031 355
rect 989 21 1019 47
rect 989 119 1019 141
rect 989 355 1019 413
rect 989 497 1019 523
rect 1019 249 1031 279
rect 1021 157 1031 191
rect 1021 305 1031 339
rect 1109 269 1163 285
rect 1109 285 1119 319
rect 1109 319 1163 335
rect 1110 21 1140 47
rect 1110 151 1140 269
rect 1110 335 1140 367
rect 1110 497 1140 523
rect 1153 285 1163 319
rect 1246 173 1300 189
rect 1246 189 1256 223
rect 1246 223 1300 239
rect 1258 21 1288 47
rect 1258 151 1288 173
rect 1258 239 1288 327
rect 1258 497 1288 523
rect 1290 189 1300 223
rect 1463 147 1529 157
rect 1463 157 1479 191
rect 1463 191 1529 201
rect 1469 243 1523 289
rect 1469 289 1523 305
rect 1469 305 1479 339
rect 1469 339 1523 355
rect 1481 21 1511 47
rect 1481 119 1511 147
rect 1481 355 1511 413
rect 1481 497 1511 523
rect 1513 157 1529 191
rect 1513 305 1523 339
rect 1523 243 1647 273
rect 1605 315 1659 331
rect 1605 331 1615 365
rect 1605 365 1659 381
rect 1617 21 1647 47
rect 1617 119 1647 243
rect 1617 381 1647 413
rect 1617 497 1647 523
rect 1649 331 1659 365
rect 1746 269 1800 285
rect 1746 285 1756 319
rect 1746 319 1800 335
rect 1747 21 1777 47
rect 1747 151 1777 269
rect 1747 335 1777 367
rect 1747 497 1777 523
rect 1790 285 1800 319
rect 1866 173 1920 189
rect 1866 189 1876 223
rect 1866 223 1920 239
rect 1878 21 1908 47
rect 1878 151 1908 173
rect 1878 239 1908 347
rect 1878 497 1908 523
rect 1910 189 1920 223
rect 1996 321 2062 331
rect 1996 331 2012 365
rect 1996 365 2062 375
rect 2014 21 2044 47
rect 2014 119 2044 279
rect 2014 375 2044 413
rect 2014 497 2044 523
rect 2044 249 2180 279
rect 2046 331 2062 365
rect 2138 141 2192 157
rect 2138 157 2148 191
rect 2138 191 2192 207
rect 2138 279 2192 289
rect 2138 289 2192 305
rect 2138 305 2148 339
rect 2138 339 2192 355
rect 2150 21 2180 47
rect 2150 119 2180 141
rect 2150 355 2180 413
rect 2150 497 2180 523
rect 2180 249 2192 279
rect 2182 157 2192 191
rect 2182 305 2192 339
rect 2270 269 2324 285
rect 2270 285 2280 319
rect 2270 319 2324 335
rect 2271 21 2301 47
rect 2271 151 2301 269
rect 2271 335 2301 367
rect 2271 497 2301 523
rect 2314 285 2324 319
rect 2407 173 2461 189
rect 2407 189 2417 223
rect 2407 223 2461 239
rect 2419 21 2449 47
rect 2419 151 2449 173
rect 2419 239 2449 327
rect 2419 497 2449 523
rect 2451 189 2461 223
rect 2503 214 2557 230
rect 2503 230 2513 264
rect 2503 264 2557 280
rect 2547 230 2557 264
rect 2557 232 2647 262
rect 2617 21 2647 47
rect 2617 177 2647 232
rect 2617 262 2647 325
rect 2617 497 2647 523
rect 2694 205 2748 221
rect 2694 221 2704 255
rect 2694 255 2748 271
rect 2712 21 2742 47
rect 2712 131 2742 205
rect 2712 271 2742 325
rect 2712 497 2742 523
rect 2738 221 2748 255
<< polycont >>
rect 98 169 132 203
rect 166 275 200 309
rect 318 157 352 191
rect 318 305 352 339
rect 454 331 488 365
rect 595 285 629 319
rect 715 189 749 223
rect 851 331 885 365
rect 987 157 1021 191
rect 987 305 1021 339
rect 1119 285 1153 319
rect 1256 189 1290 223
rect 1479 157 1513 191
rect 1479 305 1513 339
rect 1615 331 1649 365
rect 1756 285 1790 319
rect 1876 189 1910 223
rect 2012 331 2046 365
rect 2148 157 2182 191
rect 2148 305 2182 339
rect 2280 285 2314 319
rect 2417 189 2451 223
rect 2513 230 2547 264
rect 2704 221 2738 255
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
rect 420 153 749 187
rect 431 -17 489 17
rect 431 527 489 561
rect 454 255 488 331
rect 454 365 488 381
rect 523 -17 581 17
rect 523 527 581 561
rect 595 269 629 285
rect 595 319 629 335
rect 615 -17 673 17
rect 615 527 673 561
rect 629 285 817 319
rect 649 17 683 67
rect 649 101 683 117
rect 649 427 683 443
rect 649 477 683 527
rect 707 -17 765 17
rect 707 527 765 561
rect 715 187 749 189
rect 715 223 749 239
rect 783 51 817 67
rect 783 101 817 117
rect 783 117 817 285
rect 783 319 817 443
rect 783 477 817 493
rect 799 -17 857 17
rect 799 527 857 561
rect 851 255 885 331
rect 851 365 885 381
rect 891 -17 949 17
rect 891 527 949 561
rect 919 51 953 67
rect 919 101 953 117
rect 919 117 953 443
rect 919 477 953 493
rect 953 67 1089 101
rect 983 -17 1041 17
rect 983 527 1041 561
rect 987 141 1021 157
rect 987 191 1021 221
rect 987 289 1021 305
rect 987 339 1021 357
rect 1055 101 1089 223
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1089 189 1256 223
rect 1119 269 1153 285
rect 1119 319 1153 335
rect 1153 285 1358 289
rect 1153 289 1221 319
rect 1167 -17 1225 17
rect 1167 527 1225 561
rect 1182 17 1216 67
rect 1182 101 1216 117
rect 1182 427 1216 443
rect 1182 477 1216 527
rect 1255 289 1358 319
rect 1256 173 1290 189
rect 1256 223 1290 239
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1299 51 1333 67
rect 1299 101 1333 117
rect 1299 427 1333 443
rect 1299 477 1333 493
rect 1324 117 1358 285
rect 1324 319 1358 427
rect 1333 51 1358 117
rect 1333 427 1358 493
rect 1351 -17 1409 17
rect 1351 527 1409 561
rect 1392 51 1426 67
rect 1392 67 1411 101
rect 1392 101 1426 289
rect 1392 323 1426 443
rect 1392 443 1411 477
rect 1392 477 1426 493
rect 1426 51 1445 67
rect 1426 101 1445 117
rect 1426 427 1445 443
rect 1426 477 1445 493
rect 1443 -17 1501 17
rect 1443 527 1501 561
rect 1479 141 1513 157
rect 1479 191 1513 221
rect 1479 289 1513 305
rect 1479 339 1513 357
rect 1535 -17 1593 17
rect 1535 527 1593 561
rect 1547 51 1581 67
rect 1547 101 1581 117
rect 1547 117 1581 443
rect 1547 477 1581 493
rect 1581 153 1910 187
rect 1615 255 1649 331
rect 1615 365 1649 381
rect 1627 -17 1685 17
rect 1627 527 1685 561
rect 1719 -17 1777 17
rect 1719 527 1777 561
rect 1756 269 1790 285
rect 1756 319 1790 335
rect 1790 285 1978 319
rect 1810 17 1844 67
rect 1810 101 1844 117
rect 1810 427 1844 443
rect 1810 477 1844 527
rect 1811 -17 1869 17
rect 1811 527 1869 561
rect 1876 187 1910 189
rect 1876 223 1910 239
rect 1903 -17 1961 17
rect 1903 527 1961 561
rect 1944 51 1978 67
rect 1944 101 1978 117
rect 1944 117 1978 285
rect 1944 319 1978 443
rect 1944 477 1978 493
rect 1995 -17 2053 17
rect 1995 527 2053 561
rect 2012 255 2046 331
rect 2012 365 2046 381
rect 2080 51 2114 67
rect 2080 101 2114 117
rect 2080 117 2114 443
rect 2080 477 2114 493
rect 2087 -17 2145 17
rect 2087 527 2145 561
rect 2114 67 2250 101
rect 2148 141 2182 157
rect 2148 191 2182 221
rect 2148 289 2182 305
rect 2148 339 2182 357
rect 2179 -17 2237 17
rect 2179 527 2237 561
rect 2216 101 2250 223
rect 2250 189 2417 223
rect 2271 -17 2329 17
rect 2271 527 2329 561
rect 2280 269 2314 285
rect 2280 319 2314 335
rect 2314 285 2519 319
rect 2343 17 2377 67
rect 2343 101 2377 117
rect 2343 427 2377 443
rect 2343 477 2377 527
rect 2363 -17 2421 17
rect 2363 527 2421 561
rect 2417 173 2451 189
rect 2417 223 2451 239
rect 2455 -17 2513 17
rect 2455 527 2513 561
rect 2460 51 2494 67
rect 2460 101 2494 117
rect 2460 427 2494 443
rect 2460 477 2494 493
rect 2485 117 2519 230
rect 2485 230 2513 264
rect 2485 264 2519 285
rect 2485 319 2519 427
rect 2494 51 2519 117
rect 2494 427 2519 493
rect 2519 214 2547 230
rect 2519 264 2547 280
rect 2547 -17 2605 17
rect 2547 527 2605 561
rect 2572 51 2606 67
rect 2572 101 2606 117
rect 2572 427 2606 443
rect 2572 477 2606 493
rect 2581 117 2615 427
rect 2606 51 2615 117
rect 2606 427 2615 493
rect 2639 -17 2697 17
rect 2639 527 2697 561
rect 2662 17 2696 67
rect 2662 101 2696 117
rect 2662 427 2696 443
rect 2662 477 2696 527
rect 2704 205 2738 221
rect 2704 255 2738 271
rect 2731 -17 2789 17
rect 2731 527 2789 561
rect 2753 51 2787 67
rect 2753 101 2787 117
rect 2753 427 2787 443
rect 2753 477 2787 493
rect 2772 117 2806 357
rect 2772 391 2806 427
rect 2787 51 2806 117
rect 2787 427 2806 493
rect 2823 -17 2852 17
rect 2823 527 2852 561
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
rect 851 221 885 255
rect 857 -17 891 17
rect 857 527 891 561
rect 949 -17 983 17
rect 949 527 983 561
rect 987 221 1021 255
rect 987 357 1021 391
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 1133 -17 1167 17
rect 1133 527 1167 561
rect 1221 289 1255 323
rect 1225 -17 1259 17
rect 1225 527 1259 561
rect 1317 -17 1351 17
rect 1317 527 1351 561
rect 1392 289 1426 323
rect 1409 -17 1443 17
rect 1409 527 1443 561
rect 1479 221 1513 255
rect 1479 357 1513 391
rect 1501 -17 1535 17
rect 1501 527 1535 561
rect 1593 -17 1627 17
rect 1593 527 1627 561
rect 1615 221 1649 255
rect 1685 -17 1719 17
rect 1685 527 1719 561
rect 1777 -17 1811 17
rect 1777 527 1811 561
rect 1869 -17 1903 17
rect 1869 527 1903 561
rect 1961 -17 1995 17
rect 1961 527 1995 561
rect 2012 221 2046 255
rect 2053 -17 2087 17
rect 2053 527 2087 561
rect 2145 -17 2179 17
rect 2145 527 2179 561
rect 2148 221 2182 255
rect 2148 357 2182 391
rect 2237 -17 2271 17
rect 2237 527 2271 561
rect 2329 -17 2363 17
rect 2329 527 2363 561
rect 2421 -17 2455 17
rect 2421 527 2455 561
rect 2513 -17 2547 17
rect 2513 527 2547 561
rect 2605 -17 2639 17
rect 2605 527 2639 561
rect 2697 -17 2731 17
rect 2697 527 2731 561
rect 2704 221 2738 255
rect 2772 357 2806 391
rect 2789 -17 2823 17
rect 2789 527 2823 561
<< metal1 >>
rect 0 -48 2852 -17
rect 0 -17 29 17
rect 0 17 2852 48
rect 0 496 2852 527
rect 0 527 29 561
rect 0 561 2852 592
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
rect 364 360 987 388
rect 431 -17 489 17
rect 431 527 489 561
rect 442 215 500 221
rect 442 221 454 224
rect 442 252 454 255
rect 442 255 500 261
rect 488 221 500 224
rect 488 224 851 252
rect 488 252 500 255
rect 523 -17 581 17
rect 523 527 581 561
rect 615 -17 673 17
rect 615 527 673 561
rect 707 -17 765 17
rect 707 527 765 561
rect 799 -17 857 17
rect 799 527 857 561
rect 839 215 897 221
rect 839 221 851 224
rect 839 252 851 255
rect 839 255 897 261
rect 885 221 897 224
rect 885 224 987 252
rect 885 252 897 255
rect 891 -17 949 17
rect 891 527 949 561
rect 975 215 1033 221
rect 975 221 987 224
rect 975 252 987 255
rect 975 255 1033 261
rect 975 351 1033 357
rect 975 357 987 360
rect 975 388 987 391
rect 975 391 1033 397
rect 983 -17 1041 17
rect 983 527 1041 561
rect 1021 221 1033 224
rect 1021 224 1479 252
rect 1021 252 1033 255
rect 1021 357 1033 360
rect 1021 360 1479 388
rect 1021 388 1033 391
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1167 -17 1225 17
rect 1167 527 1225 561
rect 1209 283 1267 289
rect 1209 289 1221 323
rect 1209 323 1267 329
rect 1255 289 1267 323
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1267 292 1392 320
rect 1351 -17 1409 17
rect 1351 527 1409 561
rect 1380 283 1438 289
rect 1380 289 1392 292
rect 1380 320 1392 323
rect 1380 323 1438 329
rect 1426 289 1438 292
rect 1426 292 1438 320
rect 1426 320 1438 323
rect 1443 -17 1501 17
rect 1443 527 1501 561
rect 1467 215 1525 221
rect 1467 221 1479 224
rect 1467 252 1479 255
rect 1467 255 1525 261
rect 1467 351 1525 357
rect 1467 357 1479 360
rect 1467 388 1479 391
rect 1467 391 1525 397
rect 1513 221 1525 224
rect 1513 224 1615 252
rect 1513 252 1525 255
rect 1513 357 1525 360
rect 1513 360 2148 388
rect 1513 388 1525 391
rect 1535 -17 1593 17
rect 1535 527 1593 561
rect 1603 215 1661 221
rect 1603 221 1615 224
rect 1603 252 1615 255
rect 1603 255 1661 261
rect 1627 -17 1685 17
rect 1627 527 1685 561
rect 1649 221 1661 224
rect 1649 224 2012 252
rect 1649 252 1661 255
rect 1719 -17 1777 17
rect 1719 527 1777 561
rect 1811 -17 1869 17
rect 1811 527 1869 561
rect 1903 -17 1961 17
rect 1903 527 1961 561
rect 1995 -17 2053 17
rect 1995 527 2053 561
rect 2000 215 2058 221
rect 2000 221 2012 224
rect 2000 252 2012 255
rect 2000 255 2058 261
rect 2046 221 2058 224
rect 2046 224 2148 252
rect 2046 252 2058 255
rect 2087 -17 2145 17
rect 2087 527 2145 561
rect 2136 215 2194 221
rect 2136 221 2148 224
rect 2136 252 2148 255
rect 2136 255 2194 261
rect 2136 351 2194 357
rect 2136 357 2148 360
rect 2136 388 2148 391
rect 2136 391 2194 397
rect 2179 -17 2237 17
rect 2179 527 2237 561
rect 2182 221 2194 224
rect 2182 224 2704 252
rect 2182 252 2194 255
rect 2182 357 2194 360
rect 2182 360 2772 388
rect 2182 388 2194 391
rect 2271 -17 2329 17
rect 2271 527 2329 561
rect 2363 -17 2421 17
rect 2363 527 2421 561
rect 2455 -17 2513 17
rect 2455 527 2513 561
rect 2547 -17 2605 17
rect 2547 527 2605 561
rect 2639 -17 2697 17
rect 2639 527 2697 561
rect 2692 215 2750 221
rect 2692 221 2704 224
rect 2692 252 2704 255
rect 2692 255 2750 261
rect 2731 -17 2789 17
rect 2731 527 2789 561
rect 2738 221 2750 224
rect 2738 224 2750 252
rect 2738 252 2750 255
rect 2766 345 2812 357
rect 2766 357 2772 360
rect 2766 388 2772 391
rect 2766 391 2812 403
rect 2806 357 2812 360
rect 2806 360 2812 388
rect 2806 388 2812 391
rect 2823 -17 2852 17
rect 2823 527 2852 561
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
flabel locali s 2581 51 2615 493 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
rlabel metal1 s 0 -48 2852 48 1 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 496 2852 592 1 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2852 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 2852 544
string MASKHINTS_NPC 0 195 2852 269 78 149 152 195 146 269 220 329 298 137 372 195 298 269 372 359 434 269 508 385 575 269 649 339 695 169 769 195 831 269 905 385 967 137 1041 195 967 269 1041 359 1099 269 1173 339 1236 169 1310 195 1459 137 1533 195 1459 269 1533 359 1595 269 1669 385 1736 269 1810 339 1856 169 1930 195 1992 269 2066 385 2128 137 2202 195 2128 269 2202 359 2260 269 2334 339 2397 169 2471 195 2493 269 2567 284 2684 269 2758 275
string MASKHINTS_NSDM 0 -38 2852 203
string MASKHINTS_PSDM 0 271 2852 582
<< end >>
