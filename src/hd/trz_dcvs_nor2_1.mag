magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 261 1326 582
<< pwell >>
rect 0 0 1288 261
<< nmos >>
rect 123 47 153 177
rect 215 47 245 177
rect 307 47 337 177
rect 399 47 429 177
rect 675 47 705 177
rect 1135 47 1165 177
<< pmos >>
rect 675 297 705 497
rect 770 413 800 497
rect 1040 413 1070 497
rect 1135 297 1165 497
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
rect 245 163 307 177
rect 245 129 259 163
rect 293 129 307 163
rect 245 95 307 129
rect 245 61 259 95
rect 293 61 307 95
rect 245 47 307 61
rect 337 47 399 177
rect 429 165 485 177
rect 429 131 443 165
rect 477 131 485 165
rect 429 47 485 131
rect 619 165 675 177
rect 619 131 627 165
rect 661 131 675 165
rect 619 47 675 131
rect 705 163 761 177
rect 705 129 719 163
rect 753 129 761 163
rect 705 95 761 129
rect 705 61 719 95
rect 753 61 761 95
rect 705 47 761 61
rect 1079 163 1135 177
rect 1079 129 1087 163
rect 1121 129 1135 163
rect 1079 95 1135 129
rect 1079 61 1087 95
rect 1121 61 1135 95
rect 1079 47 1135 61
rect 1165 165 1221 177
rect 1165 131 1179 165
rect 1213 131 1221 165
rect 1165 47 1221 131
<< pdiff >>
rect 619 411 675 497
rect 619 377 627 411
rect 661 377 675 411
rect 619 343 675 377
rect 619 309 627 343
rect 661 309 675 343
rect 619 297 675 309
rect 705 472 770 497
rect 705 438 719 472
rect 753 438 770 472
rect 705 413 770 438
rect 800 472 853 497
rect 800 438 811 472
rect 845 438 853 472
rect 800 413 853 438
rect 987 472 1040 497
rect 987 438 995 472
rect 1029 438 1040 472
rect 987 413 1040 438
rect 1070 472 1135 497
rect 1070 438 1087 472
rect 1121 438 1135 472
rect 1070 413 1135 438
rect 705 297 755 413
rect 1085 297 1135 413
rect 1165 411 1221 497
rect 1165 377 1179 411
rect 1213 377 1221 411
rect 1165 343 1221 377
rect 1165 309 1179 343
rect 1213 309 1221 343
rect 1165 297 1221 309
<< ndiffc >>
rect 75 129 109 163
rect 75 61 109 95
rect 167 131 201 165
rect 259 129 293 163
rect 259 61 293 95
rect 443 131 477 165
rect 627 131 661 165
rect 719 129 753 163
rect 719 61 753 95
rect 1087 129 1121 163
rect 1087 61 1121 95
rect 1179 131 1213 165
<< pdiffc >>
rect 627 377 661 411
rect 627 309 661 343
rect 719 438 753 472
rect 811 438 845 472
rect 995 438 1029 472
rect 1087 438 1121 472
rect 1179 377 1213 411
rect 1179 309 1213 343
<< poly >>
rect 675 497 705 523
rect 770 497 800 523
rect 1040 497 1070 523
rect 1135 497 1165 523
rect 203 391 257 407
rect 203 357 213 391
rect 247 357 257 391
rect 203 341 257 357
rect 387 391 441 407
rect 387 357 397 391
rect 431 357 441 391
rect 387 341 441 357
rect 111 255 165 271
rect 111 221 121 255
rect 155 221 165 255
rect 111 205 165 221
rect 123 177 153 205
rect 215 177 245 341
rect 295 255 349 271
rect 295 221 305 255
rect 339 221 349 255
rect 295 205 349 221
rect 307 177 337 205
rect 399 177 429 341
rect 675 266 705 297
rect 770 266 800 413
rect 1040 266 1070 413
rect 1135 266 1165 297
rect 675 250 812 266
rect 675 216 768 250
rect 802 216 812 250
rect 675 200 812 216
rect 1028 250 1165 266
rect 1028 216 1038 250
rect 1072 216 1165 250
rect 1028 200 1165 216
rect 675 177 705 200
rect 1135 177 1165 200
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 675 21 705 47
rect 1135 21 1165 47
<< polycont >>
rect 213 357 247 391
rect 397 357 431 391
rect 121 221 155 255
rect 305 221 339 255
rect 768 216 802 250
rect 1038 216 1072 250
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
rect 1259 527 1288 561
rect 719 472 753 527
rect 627 411 661 427
rect 719 422 753 438
rect 811 472 845 488
rect 197 357 213 391
rect 247 357 263 391
rect 381 357 397 391
rect 431 357 447 391
rect 627 343 661 377
rect 627 255 661 309
rect 811 323 845 438
rect 995 472 1029 488
rect 995 422 1029 425
rect 1087 472 1121 527
rect 1087 422 1121 438
rect 1179 411 1213 427
rect 1179 343 1213 377
rect 811 289 1038 323
rect 105 221 121 255
rect 155 221 171 255
rect 289 221 305 255
rect 339 221 355 255
rect 581 221 661 255
rect 1038 250 1072 289
rect 1179 255 1213 309
rect 443 181 477 187
rect 75 163 109 179
rect 75 95 109 129
rect 167 165 201 181
rect 167 116 201 131
rect 259 163 293 179
rect 259 95 293 129
rect 443 115 477 131
rect 627 165 661 221
rect 753 216 768 250
rect 802 216 818 250
rect 1022 216 1038 250
rect 1072 216 1088 250
rect 1179 221 1259 255
rect 627 115 661 131
rect 719 163 753 179
rect 75 17 109 61
rect 259 17 293 61
rect 719 95 753 129
rect 719 17 753 61
rect 1087 163 1121 179
rect 1087 95 1121 129
rect 1179 165 1213 221
rect 1179 115 1213 131
rect 1087 17 1121 61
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
rect 1259 -17 1288 17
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
rect 995 438 1029 459
rect 995 425 1029 438
rect 1038 289 1072 323
rect 167 82 201 116
rect 443 165 477 181
rect 443 147 477 165
rect 719 216 753 250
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
<< metal1 >>
rect 0 561 1288 592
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
rect 1259 527 1288 561
rect 0 496 1288 527
rect 983 459 1041 465
rect 983 456 995 459
rect 722 428 995 456
rect 722 256 750 428
rect 983 425 995 428
rect 1029 425 1041 459
rect 983 419 1041 425
rect 1026 323 1084 329
rect 1026 289 1038 323
rect 1072 289 1084 323
rect 1026 283 1084 289
rect 707 250 765 256
rect 707 216 719 250
rect 753 216 765 250
rect 707 210 765 216
rect 431 181 489 187
rect 431 147 443 181
rect 477 178 489 181
rect 722 178 750 210
rect 477 150 750 178
rect 477 147 489 150
rect 431 141 489 147
rect 155 116 213 122
rect 155 82 167 116
rect 201 113 213 116
rect 1041 113 1069 283
rect 201 85 1069 113
rect 201 82 213 85
rect 155 76 213 82
rect 0 17 1288 48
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
rect 1259 -17 1288 17
rect 0 -48 1288 -17
<< labels >>
rlabel locali 581 221 615 255 0 Y
port 9 nsew signal output
rlabel locali 1225 221 1259 255 0 Y_N
port 10 nsew signal output
rlabel locali 121 221 155 255 0 B
port 3 nsew signal input
rlabel locali 213 357 247 391 0 A
port 1 nsew signal input
rlabel locali 305 221 339 255 0 B_N
port 4 nsew signal input
rlabel locali 397 357 431 391 0 A_N
port 2 nsew signal input
rlabel metal1 0 -48 1288 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel metal1 0 496 1288 592 0 VPWR
port 8 nsew power bidirectional abutment
rlabel pwell 29 0 63 34 0 VNB
port 6 nsew ground bidirectional
rlabel nwell 29 510 63 544 0 VPB
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1288 544
string generated_by src/hd/trz_dcvs_nor2_1.tcl
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
