magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 261 1694 582
<< pwell >>
rect 0 0 1656 261
<< nmos >>
rect 123 47 153 177
rect 215 47 245 177
rect 307 47 337 177
rect 399 47 429 177
rect 491 47 521 177
rect 583 47 613 177
rect 675 47 705 177
rect 767 47 797 177
rect 1043 47 1073 177
rect 1503 47 1533 177
<< pmos >>
rect 1043 297 1073 497
rect 1138 413 1168 497
rect 1408 413 1438 497
rect 1503 297 1533 497
<< ndiff >>
rect 67 163 123 177
rect 67 129 75 163
rect 109 129 123 163
rect 67 95 123 129
rect 67 61 75 95
rect 109 61 123 95
rect 67 47 123 61
rect 153 165 215 177
rect 153 131 167 165
rect 201 131 215 165
rect 153 47 215 131
rect 245 165 307 177
rect 245 131 259 165
rect 293 131 307 165
rect 245 47 307 131
rect 337 165 399 177
rect 337 131 351 165
rect 385 131 399 165
rect 337 47 399 131
rect 429 163 491 177
rect 429 129 443 163
rect 477 129 491 163
rect 429 95 491 129
rect 429 61 443 95
rect 477 61 491 95
rect 429 47 491 61
rect 521 47 583 177
rect 613 165 675 177
rect 613 131 627 165
rect 661 131 675 165
rect 613 47 675 131
rect 705 47 767 177
rect 797 163 853 177
rect 797 129 811 163
rect 845 129 853 163
rect 797 95 853 129
rect 797 61 811 95
rect 845 61 853 95
rect 797 47 853 61
rect 987 165 1043 177
rect 987 131 995 165
rect 1029 131 1043 165
rect 987 47 1043 131
rect 1073 163 1129 177
rect 1073 129 1087 163
rect 1121 129 1129 163
rect 1073 95 1129 129
rect 1073 61 1087 95
rect 1121 61 1129 95
rect 1073 47 1129 61
rect 1447 163 1503 177
rect 1447 129 1455 163
rect 1489 129 1503 163
rect 1447 95 1503 129
rect 1447 61 1455 95
rect 1489 61 1503 95
rect 1447 47 1503 61
rect 1533 165 1589 177
rect 1533 131 1547 165
rect 1581 131 1589 165
rect 1533 47 1589 131
<< pdiff >>
rect 987 411 1043 497
rect 987 377 995 411
rect 1029 377 1043 411
rect 987 343 1043 377
rect 987 309 995 343
rect 1029 309 1043 343
rect 987 297 1043 309
rect 1073 472 1138 497
rect 1073 438 1087 472
rect 1121 438 1138 472
rect 1073 413 1138 438
rect 1168 472 1221 497
rect 1168 438 1179 472
rect 1213 438 1221 472
rect 1168 413 1221 438
rect 1355 472 1408 497
rect 1355 438 1363 472
rect 1397 438 1408 472
rect 1355 413 1408 438
rect 1438 472 1503 497
rect 1438 438 1455 472
rect 1489 438 1503 472
rect 1438 413 1503 438
rect 1073 297 1123 413
rect 1453 297 1503 413
rect 1533 411 1589 497
rect 1533 377 1547 411
rect 1581 377 1589 411
rect 1533 343 1589 377
rect 1533 309 1547 343
rect 1581 309 1589 343
rect 1533 297 1589 309
<< ndiffc >>
rect 75 129 109 163
rect 75 61 109 95
rect 167 131 201 165
rect 259 131 293 165
rect 351 131 385 165
rect 443 129 477 163
rect 443 61 477 95
rect 627 131 661 165
rect 811 129 845 163
rect 811 61 845 95
rect 995 131 1029 165
rect 1087 129 1121 163
rect 1087 61 1121 95
rect 1455 129 1489 163
rect 1455 61 1489 95
rect 1547 131 1581 165
<< pdiffc >>
rect 995 377 1029 411
rect 995 309 1029 343
rect 1087 438 1121 472
rect 1179 438 1213 472
rect 1363 438 1397 472
rect 1455 438 1489 472
rect 1547 377 1581 411
rect 1547 309 1581 343
<< poly >>
rect 1043 497 1073 523
rect 1138 497 1168 523
rect 1408 497 1438 523
rect 1503 497 1533 523
rect 111 391 165 407
rect 111 357 121 391
rect 155 357 165 391
rect 111 341 165 357
rect 295 391 349 407
rect 295 357 305 391
rect 339 357 349 391
rect 295 341 349 357
rect 479 391 533 407
rect 479 357 489 391
rect 523 357 533 391
rect 479 341 533 357
rect 663 391 717 407
rect 663 357 673 391
rect 707 357 717 391
rect 663 341 717 357
rect 123 177 153 341
rect 203 255 257 271
rect 203 221 213 255
rect 247 221 257 255
rect 203 205 257 221
rect 215 177 245 205
rect 307 177 337 341
rect 387 255 441 271
rect 387 221 397 255
rect 431 221 441 255
rect 387 205 441 221
rect 399 177 429 205
rect 491 177 521 341
rect 571 255 625 271
rect 571 221 581 255
rect 615 221 625 255
rect 571 205 625 221
rect 583 177 613 205
rect 675 177 705 341
rect 755 255 809 271
rect 755 221 765 255
rect 799 221 809 255
rect 755 205 809 221
rect 1043 266 1073 297
rect 1138 266 1168 413
rect 1408 266 1438 413
rect 1503 266 1533 297
rect 1043 250 1180 266
rect 1043 216 1136 250
rect 1170 216 1180 250
rect 767 177 797 205
rect 1043 200 1180 216
rect 1396 250 1533 266
rect 1396 216 1406 250
rect 1440 216 1533 250
rect 1396 200 1533 216
rect 1043 177 1073 200
rect 1503 177 1533 200
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 491 21 521 47
rect 583 21 613 47
rect 675 21 705 47
rect 767 21 797 47
rect 1043 21 1073 47
rect 1503 21 1533 47
<< polycont >>
rect 121 357 155 391
rect 305 357 339 391
rect 489 357 523 391
rect 673 357 707 391
rect 213 221 247 255
rect 397 221 431 255
rect 581 221 615 255
rect 765 221 799 255
rect 1136 216 1170 250
rect 1406 216 1440 250
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1656 561
rect 1087 472 1121 527
rect 995 411 1029 427
rect 1087 422 1121 438
rect 1179 472 1213 488
rect 105 357 121 391
rect 155 357 171 391
rect 289 357 305 391
rect 339 357 355 391
rect 473 357 489 391
rect 523 357 539 391
rect 657 357 673 391
rect 707 357 723 391
rect 995 343 1029 377
rect 995 255 1029 309
rect 1179 323 1213 438
rect 1363 472 1397 488
rect 1363 422 1397 425
rect 1455 472 1489 527
rect 1455 422 1489 438
rect 1547 411 1581 427
rect 1547 343 1581 377
rect 1179 289 1406 323
rect 197 221 213 255
rect 247 221 263 255
rect 381 221 397 255
rect 431 221 447 255
rect 565 221 581 255
rect 615 221 631 255
rect 749 221 765 255
rect 799 221 815 255
rect 949 221 1029 255
rect 1406 250 1440 289
rect 1547 255 1581 309
rect 75 163 109 179
rect 75 95 109 129
rect 167 165 201 181
rect 167 119 201 131
rect 259 115 293 131
rect 351 165 385 181
rect 351 119 385 131
rect 443 163 477 179
rect 443 95 477 129
rect 75 17 109 61
rect 627 165 661 181
rect 627 119 661 131
rect 811 163 845 179
rect 811 95 845 129
rect 995 165 1029 221
rect 1121 216 1136 250
rect 1170 216 1186 250
rect 1390 216 1406 250
rect 1440 216 1456 250
rect 1547 221 1627 255
rect 995 115 1029 131
rect 1087 163 1121 179
rect 443 17 477 61
rect 811 17 845 61
rect 1087 95 1121 129
rect 1087 17 1121 61
rect 1455 163 1489 179
rect 1455 95 1489 129
rect 1547 165 1581 221
rect 1547 115 1581 131
rect 1455 17 1489 61
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1656 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1363 438 1397 459
rect 1363 425 1397 438
rect 1406 289 1440 323
rect 167 85 201 119
rect 259 165 293 187
rect 259 153 293 165
rect 351 85 385 119
rect 627 85 661 119
rect 1087 216 1121 250
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
<< metal1 >>
rect 0 561 1656 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1656 561
rect 0 496 1656 527
rect 1351 459 1409 465
rect 1351 456 1363 459
rect 262 428 1363 456
rect 262 193 290 428
rect 1090 256 1118 428
rect 1351 425 1363 428
rect 1397 425 1409 459
rect 1351 419 1409 425
rect 1394 323 1452 329
rect 1394 289 1406 323
rect 1440 289 1452 323
rect 1394 283 1452 289
rect 1075 250 1133 256
rect 1075 216 1087 250
rect 1121 216 1133 250
rect 1075 210 1133 216
rect 247 187 305 193
rect 247 153 259 187
rect 293 153 305 187
rect 247 147 305 153
rect 155 119 213 125
rect 155 85 167 119
rect 201 116 213 119
rect 339 119 397 125
rect 339 116 351 119
rect 201 88 351 116
rect 201 85 213 88
rect 155 79 213 85
rect 339 85 351 88
rect 385 85 397 119
rect 339 79 397 85
rect 615 119 673 125
rect 615 85 627 119
rect 661 116 673 119
rect 1409 116 1437 283
rect 661 88 1437 116
rect 661 85 673 88
rect 615 79 673 85
rect 0 17 1656 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1656 17
rect 0 -48 1656 -17
<< labels >>
rlabel locali 949 221 983 255 0 X
port 13 nsew signal output
rlabel locali 1593 221 1627 255 0 X_N
port 14 nsew signal output
rlabel locali 121 357 155 391 0 B1
port 5 nsew signal input
rlabel locali 213 221 247 255 0 A1
port 1 nsew signal input
rlabel locali 305 357 339 391 0 A2
port 3 nsew signal input
rlabel locali 397 221 431 255 0 B2
port 7 nsew signal input
rlabel locali 489 357 523 391 0 A2_N
port 4 nsew signal input
rlabel locali 581 221 615 255 0 A1_N
port 2 nsew signal input
rlabel locali 673 357 707 391 0 B1_N
port 6 nsew signal input
rlabel locali 765 221 799 255 0 B2_N
port 8 nsew signal input
rlabel metal1 0 -48 1656 48 0 VGND
port 9 nsew ground bidirectional abutment
rlabel metal1 0 496 1656 592 0 VPWR
port 12 nsew power bidirectional abutment
rlabel pwell 29 0 63 34 0 VNB
port 10 nsew ground bidirectional
rlabel nwell 29 510 63 544 0 VPB
port 11 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1656 544
string generated_by src/hd/trz_dcvs_oa22_1.tcl
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
