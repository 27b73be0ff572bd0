magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 0 0 1472 261
<< nmos >>
rect 123 47 153 177
rect 215 47 245 177
rect 307 47 337 177
rect 399 47 429 177
rect 491 47 521 177
rect 583 47 613 177
rect 859 47 889 177
rect 1319 47 1349 177
<< pmos >>
rect 859 297 889 497
rect 954 413 984 497
rect 1224 413 1254 497
rect 1319 297 1349 497
<< ndiff >>
rect 67 165 123 177
rect 67 131 75 165
rect 109 131 123 165
rect 67 47 123 131
rect 153 165 215 177
rect 153 131 167 165
rect 201 131 215 165
rect 153 47 215 131
rect 245 165 307 177
rect 245 131 259 165
rect 293 131 307 165
rect 245 47 307 131
rect 337 163 399 177
rect 337 129 351 163
rect 385 129 399 163
rect 337 95 399 129
rect 337 61 351 95
rect 385 61 399 95
rect 337 47 399 61
rect 429 165 491 177
rect 429 131 443 165
rect 477 131 491 165
rect 429 47 491 131
rect 521 165 583 177
rect 521 131 535 165
rect 569 131 583 165
rect 521 47 583 131
rect 613 165 669 177
rect 613 131 627 165
rect 661 131 669 165
rect 613 47 669 131
rect 803 165 859 177
rect 803 131 811 165
rect 845 131 859 165
rect 803 47 859 131
rect 889 163 945 177
rect 889 129 903 163
rect 937 129 945 163
rect 889 95 945 129
rect 889 61 903 95
rect 937 61 945 95
rect 889 47 945 61
rect 1263 163 1319 177
rect 1263 129 1271 163
rect 1305 129 1319 163
rect 1263 95 1319 129
rect 1263 61 1271 95
rect 1305 61 1319 95
rect 1263 47 1319 61
rect 1349 165 1405 177
rect 1349 131 1363 165
rect 1397 131 1405 165
rect 1349 47 1405 131
<< pdiff >>
rect 803 411 859 497
rect 803 377 811 411
rect 845 377 859 411
rect 803 343 859 377
rect 803 309 811 343
rect 845 309 859 343
rect 803 297 859 309
rect 889 472 954 497
rect 889 438 903 472
rect 937 438 954 472
rect 889 413 954 438
rect 984 472 1037 497
rect 984 438 995 472
rect 1029 438 1037 472
rect 984 413 1037 438
rect 1171 472 1224 497
rect 1171 438 1179 472
rect 1213 438 1224 472
rect 1171 413 1224 438
rect 1254 472 1319 497
rect 1254 438 1271 472
rect 1305 438 1319 472
rect 1254 413 1319 438
rect 889 297 939 413
rect 1269 297 1319 413
rect 1349 411 1405 497
rect 1349 377 1363 411
rect 1397 377 1405 411
rect 1349 343 1405 377
rect 1349 309 1363 343
rect 1397 309 1405 343
rect 1349 297 1405 309
<< ndiffc >>
rect 75 131 109 165
rect 167 131 201 165
rect 259 131 293 165
rect 351 129 385 163
rect 351 61 385 95
rect 443 131 477 165
rect 535 131 569 165
rect 627 131 661 165
rect 811 131 845 165
rect 903 129 937 163
rect 903 61 937 95
rect 1271 129 1305 163
rect 1271 61 1305 95
rect 1363 131 1397 165
<< pdiffc >>
rect 811 377 845 411
rect 811 309 845 343
rect 903 438 937 472
rect 995 438 1029 472
rect 1179 438 1213 472
rect 1271 438 1305 472
rect 1363 377 1397 411
rect 1363 309 1397 343
<< poly >>
rect 859 497 889 523
rect 954 497 984 523
rect 1224 497 1254 523
rect 1319 497 1349 523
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
rect 859 266 889 297
rect 954 266 984 413
rect 1224 266 1254 413
rect 1319 266 1349 297
rect 859 250 996 266
rect 859 216 952 250
rect 986 216 996 250
rect 583 177 613 205
rect 859 200 996 216
rect 1212 250 1349 266
rect 1212 216 1222 250
rect 1256 216 1349 250
rect 1212 200 1349 216
rect 859 177 889 200
rect 1319 177 1349 200
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 491 21 521 47
rect 583 21 613 47
rect 859 21 889 47
rect 1319 21 1349 47
<< polycont >>
rect 121 357 155 391
rect 305 357 339 391
rect 489 357 523 391
rect 213 221 247 255
rect 397 221 431 255
rect 581 221 615 255
rect 952 216 986 250
rect 1222 216 1256 250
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
rect 1443 527 1472 561
rect 903 472 937 527
rect 121 425 615 459
rect 121 391 155 425
rect 105 357 121 391
rect 155 357 171 391
rect 289 357 305 391
rect 339 357 355 391
rect 473 357 489 391
rect 523 357 539 391
rect 489 323 523 357
rect 213 289 523 323
rect 213 255 247 289
rect 581 255 615 425
rect 811 411 845 427
rect 903 422 937 438
rect 995 472 1029 488
rect 811 343 845 377
rect 811 255 845 309
rect 995 323 1029 438
rect 1179 472 1213 488
rect 1179 422 1213 425
rect 1271 472 1305 527
rect 1271 422 1305 438
rect 1363 411 1397 427
rect 1363 343 1397 377
rect 995 289 1222 323
rect 197 221 213 255
rect 247 221 263 255
rect 381 221 397 255
rect 431 221 447 255
rect 565 221 581 255
rect 615 221 631 255
rect 765 221 845 255
rect 1222 250 1256 289
rect 1363 255 1397 309
rect 167 181 201 187
rect 75 165 109 181
rect 75 116 109 131
rect 167 115 201 131
rect 259 181 293 187
rect 627 181 661 187
rect 259 115 293 131
rect 351 163 385 179
rect 351 95 385 129
rect 443 165 477 181
rect 443 116 477 131
rect 535 165 569 181
rect 535 116 569 131
rect 627 115 661 131
rect 811 165 845 221
rect 937 216 952 250
rect 986 216 1002 250
rect 1206 216 1222 250
rect 1256 216 1272 250
rect 1363 221 1443 255
rect 811 115 845 131
rect 903 163 937 179
rect 903 95 937 129
rect 351 17 385 61
rect 903 17 937 61
rect 1271 163 1305 179
rect 1271 95 1305 129
rect 1363 165 1397 221
rect 1363 115 1397 131
rect 1271 17 1305 61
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
rect 1443 -17 1472 17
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
rect 1179 438 1213 459
rect 1179 425 1213 438
rect 1222 289 1256 323
rect 75 82 109 116
rect 167 165 201 181
rect 167 147 201 165
rect 259 165 293 181
rect 259 147 293 165
rect 443 82 477 116
rect 535 82 569 116
rect 627 165 661 181
rect 627 147 661 165
rect 903 216 937 250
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
<< metal1 >>
rect 0 561 1472 592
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
rect 1443 527 1472 561
rect 0 496 1472 527
rect 1167 459 1225 465
rect 1167 456 1179 459
rect 170 428 1179 456
rect 170 187 198 428
rect 906 256 934 428
rect 1167 425 1179 428
rect 1213 425 1225 459
rect 1167 419 1225 425
rect 1210 323 1268 329
rect 1210 289 1222 323
rect 1256 289 1268 323
rect 1210 283 1268 289
rect 891 250 949 256
rect 891 216 903 250
rect 937 216 949 250
rect 891 210 949 216
rect 155 181 213 187
rect 155 147 167 181
rect 201 147 213 181
rect 155 141 213 147
rect 247 181 305 187
rect 247 147 259 181
rect 293 178 305 181
rect 615 181 673 187
rect 615 178 627 181
rect 293 150 627 178
rect 293 147 305 150
rect 247 141 305 147
rect 615 147 627 150
rect 661 147 673 181
rect 615 141 673 147
rect 63 116 121 122
rect 63 82 75 116
rect 109 113 121 116
rect 431 116 489 122
rect 431 113 443 116
rect 109 85 443 113
rect 109 82 121 85
rect 63 76 121 82
rect 431 82 443 85
rect 477 82 489 116
rect 431 76 489 82
rect 523 116 581 122
rect 523 82 535 116
rect 569 113 581 116
rect 1225 113 1253 283
rect 569 85 1253 113
rect 569 82 581 85
rect 523 76 581 82
rect 0 17 1472 48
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
rect 1443 -17 1472 17
rect 0 -48 1472 -17
<< labels >>
rlabel locali 765 221 799 255 0 Y
port 9 nsew signal output
rlabel locali 1409 221 1443 255 0 Y_N
port 10 nsew signal output
rlabel locali 213 221 247 255 0 A
port 1 nsew signal input
rlabel locali 121 357 155 391 0 A_N
port 2 nsew signal input
rlabel locali 305 357 339 391 0 B
port 3 nsew signal input
rlabel locali 397 221 431 255 0 B_N
port 4 nsew signal input
rlabel metal1 0 -48 1472 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel metal1 0 496 1472 592 0 VPWR
port 8 nsew power bidirectional abutment
rlabel pwell 29 0 63 34 0 VNB
port 6 nsew ground bidirectional
rlabel nwell 29 510 63 544 0 VPB
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1472 544
string generated_by src/hd/trz_dcvs_xnor2_1.tcl
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
