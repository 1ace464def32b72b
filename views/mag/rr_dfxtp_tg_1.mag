magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 261 1602 582
<< pwell >>
rect 0 -17 1564 261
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
rect 1294 47 1324 177
rect 1389 47 1419 119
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
rect 1294 325 1324 497
rect 1389 369 1419 497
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
rect 1237 47 1294 67
rect 1237 67 1249 101
rect 1237 101 1294 177
rect 1283 67 1294 101
rect 1324 47 1374 67
rect 1324 67 1339 101
rect 1324 101 1374 177
rect 1373 67 1374 101
rect 1374 47 1389 119
rect 1419 47 1476 67
rect 1419 67 1430 101
rect 1419 101 1476 119
rect 1464 67 1476 101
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
rect 1237 325 1294 443
rect 1237 443 1249 477
rect 1237 477 1294 497
rect 1283 443 1294 477
rect 1324 325 1374 443
rect 1324 443 1339 477
rect 1324 477 1374 497
rect 1373 443 1374 477
rect 1374 369 1389 497
rect 1419 369 1476 443
rect 1419 443 1430 477
rect 1419 477 1476 497
rect 1464 443 1476 477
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
rect 1339 67 1373 101
rect 1430 67 1464 101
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
rect 1339 443 1373 477
rect 1430 443 1464 477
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
rect 1180 214 1234 230
rect 1180 230 1190 264
rect 1180 264 1234 280
rect 1224 230 1234 264
rect 1234 232 1324 262
rect 1294 21 1324 47
rect 1294 177 1324 232
rect 1294 262 1324 325
rect 1294 497 1324 523
rect 1371 205 1425 221
rect 1371 221 1381 255
rect 1371 255 1425 271
rect 1389 21 1419 47
rect 1389 119 1419 205
rect 1389 271 1419 369
rect 1389 497 1419 523
rect 1415 221 1425 255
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
rect 1190 230 1224 264
rect 1381 221 1415 255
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
rect 1036 285 1196 319
rect 1042 17 1076 67
rect 1042 101 1076 117
rect 1042 427 1076 443
rect 1042 477 1076 527
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1094 173 1128 189
rect 1094 223 1128 239
rect 1137 51 1171 67
rect 1137 101 1171 117
rect 1137 427 1171 443
rect 1137 477 1171 493
rect 1162 117 1196 230
rect 1162 230 1190 264
rect 1162 264 1196 285
rect 1162 319 1196 427
rect 1167 -17 1225 17
rect 1167 527 1225 561
rect 1171 51 1196 117
rect 1171 427 1196 493
rect 1196 214 1224 230
rect 1196 264 1224 280
rect 1249 51 1283 67
rect 1249 101 1283 117
rect 1249 427 1283 443
rect 1249 477 1283 493
rect 1258 117 1292 427
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1283 51 1292 117
rect 1283 427 1292 493
rect 1339 17 1373 67
rect 1339 101 1373 117
rect 1339 427 1373 443
rect 1339 477 1373 527
rect 1351 -17 1409 17
rect 1351 527 1409 561
rect 1381 205 1415 221
rect 1381 255 1415 271
rect 1430 51 1464 67
rect 1430 101 1464 117
rect 1430 427 1464 443
rect 1430 477 1464 493
rect 1443 -17 1501 17
rect 1443 527 1501 561
rect 1449 117 1483 357
rect 1449 391 1483 427
rect 1464 51 1483 117
rect 1464 427 1483 493
rect 1535 -17 1564 17
rect 1535 527 1564 561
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
rect 1133 -17 1167 17
rect 1133 527 1167 561
rect 1225 -17 1259 17
rect 1225 527 1259 561
rect 1317 -17 1351 17
rect 1317 527 1351 561
rect 1381 221 1415 255
rect 1409 -17 1443 17
rect 1409 527 1443 561
rect 1449 357 1483 391
rect 1501 -17 1535 17
rect 1501 527 1535 561
<< metal1 >>
rect 0 -48 1564 -17
rect 0 -17 29 17
rect 0 17 1564 48
rect 0 496 1564 527
rect 0 527 29 561
rect 0 561 1564 592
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
rect 940 224 1381 252
rect 940 252 952 255
rect 940 357 952 360
rect 940 360 1449 388
rect 940 388 952 391
rect 983 -17 1041 17
rect 983 527 1041 561
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1167 -17 1225 17
rect 1167 527 1225 561
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1351 -17 1409 17
rect 1351 527 1409 561
rect 1369 215 1427 221
rect 1369 221 1381 224
rect 1369 252 1381 255
rect 1369 255 1427 261
rect 1415 221 1427 224
rect 1415 224 1427 252
rect 1415 252 1427 255
rect 1443 -17 1501 17
rect 1443 345 1489 357
rect 1443 357 1449 360
rect 1443 388 1449 391
rect 1443 391 1489 403
rect 1443 527 1501 561
rect 1483 357 1489 360
rect 1483 360 1489 388
rect 1483 388 1489 391
rect 1535 -17 1564 17
rect 1535 527 1564 561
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
flabel locali s 1258 51 1292 493 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
rlabel metal1 s 0 -48 1564 48 1 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 496 1564 592 1 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1564 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1564 544
string MASKHINTS_NPC 0 195 1564 269 78 149 152 195 146 269 220 329 298 137 372 195 298 269 372 359 434 269 508 385 508 269 604 339 614 169 688 195 750 269 824 385 886 137 960 195 886 269 960 359 960 269 1056 339 1074 169 1148 195 1170 269 1244 284 1361 269 1435 275
string MASKHINTS_NSDM 0 -38 1564 203
string MASKHINTS_PSDM 0 271 1564 582
<< end >>
