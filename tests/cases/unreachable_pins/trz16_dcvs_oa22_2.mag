magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 -17 29 17
rect 0 1071 29 1105
rect 29 493 109 527
rect 63 -17 121 17
rect 63 1071 121 1105
rect 75 53 109 69
rect 75 103 109 137
rect 75 171 109 253
rect 75 287 109 321
rect 75 355 109 493
rect 75 527 109 594
rect 75 628 109 662
rect 75 696 109 730
rect 75 764 109 848
rect 75 882 109 916
rect 75 950 109 984
rect 75 1018 109 1034
rect 155 -17 213 17
rect 155 1071 213 1105
rect 167 17 201 69
rect 167 103 201 137
rect 167 171 201 253
rect 167 287 201 321
rect 167 355 201 371
rect 167 704 201 720
rect 167 754 201 974
rect 167 1008 201 1071
rect 200 493 216 527
rect 247 -17 305 17
rect 247 1071 305 1105
rect 250 493 1351 527
rect 259 697 569 720
rect 259 754 293 974
rect 259 1008 293 1024
rect 293 720 569 731
rect 339 -17 397 17
rect 339 1071 397 1105
rect 351 17 385 69
rect 351 103 385 137
rect 351 171 385 253
rect 351 287 385 321
rect 351 355 385 371
rect 381 425 397 459
rect 431 -17 489 17
rect 431 425 447 459
rect 431 1071 489 1105
rect 443 55 477 139
rect 443 173 477 323
rect 443 357 477 373
rect 473 561 489 595
rect 523 -17 581 17
rect 523 561 539 595
rect 523 1071 581 1105
rect 535 55 569 139
rect 535 173 569 323
rect 535 663 569 697
rect 565 425 581 459
rect 615 -17 673 17
rect 615 425 631 459
rect 615 1071 673 1105
rect 627 55 661 139
rect 627 173 661 323
rect 627 357 661 373
rect 657 561 673 595
rect 707 -17 765 17
rect 707 561 723 595
rect 707 1071 765 1105
rect 719 17 753 69
rect 719 103 753 137
rect 719 171 753 253
rect 719 287 753 321
rect 719 355 753 371
rect 799 -17 857 17
rect 799 1071 857 1105
rect 891 -17 949 17
rect 891 1071 949 1105
rect 903 55 937 85
rect 903 119 937 139
rect 903 173 937 323
rect 903 357 937 373
rect 933 561 949 595
rect 983 -17 1041 17
rect 983 561 999 595
rect 983 1071 1041 1105
rect 995 17 1029 69
rect 995 103 1029 137
rect 995 171 1029 253
rect 995 287 1029 321
rect 995 355 1029 371
rect 1025 425 1041 459
rect 1075 -17 1133 17
rect 1075 425 1091 459
rect 1075 1071 1133 1105
rect 1087 55 1121 85
rect 1087 119 1121 139
rect 1087 173 1121 323
rect 1087 357 1121 373
rect 1117 561 1133 595
rect 1133 459 1167 493
rect 1167 -17 1225 17
rect 1167 561 1183 595
rect 1167 1071 1225 1105
rect 1179 55 1213 139
rect 1179 173 1213 289
rect 1179 357 1213 373
rect 1209 425 1225 459
rect 1259 -17 1317 17
rect 1259 425 1275 459
rect 1259 1071 1317 1105
rect 1271 55 1305 139
rect 1271 173 1305 221
rect 1271 255 1305 323
rect 1271 357 1305 373
rect 1317 527 1351 561
rect 1317 561 1397 595
rect 1351 -17 1409 17
rect 1351 1071 1409 1105
rect 1363 595 1397 720
rect 1363 754 1397 974
rect 1363 1008 1397 1024
rect 1390 493 1406 527
rect 1440 493 1455 527
rect 1443 -17 1501 17
rect 1443 1071 1501 1105
rect 1455 17 1489 69
rect 1455 103 1489 137
rect 1455 171 1489 253
rect 1455 287 1489 321
rect 1455 355 1489 371
rect 1455 704 1489 720
rect 1455 754 1489 974
rect 1455 1008 1489 1071
rect 1535 -17 1593 17
rect 1535 1071 1593 1105
rect 1547 53 1581 69
rect 1547 103 1581 137
rect 1547 171 1581 253
rect 1547 287 1581 321
rect 1547 355 1581 493
rect 1547 493 1627 527
rect 1547 527 1581 594
rect 1547 628 1581 662
rect 1547 696 1581 730
rect 1547 764 1581 848
rect 1547 882 1581 916
rect 1547 950 1581 984
rect 1547 1018 1581 1034
rect 1627 -17 1656 17
rect 1627 1071 1656 1105
<< metal1 >>
rect 0 -48 1656 -17
rect 0 -17 29 17
rect 0 17 1656 48
rect 0 1040 1656 1071
rect 0 1071 29 1105
rect 0 1105 1656 1136
rect 63 -17 121 17
rect 63 1071 121 1105
rect 155 -17 213 17
rect 155 1071 213 1105
rect 247 -17 305 17
rect 247 1071 305 1105
rect 339 -17 397 17
rect 339 1071 397 1105
rect 431 -17 489 17
rect 431 1071 489 1105
rect 523 -17 581 17
rect 523 351 581 357
rect 523 357 535 391
rect 523 391 581 397
rect 523 623 581 629
rect 523 629 535 663
rect 523 663 581 669
rect 523 1071 581 1105
rect 538 397 566 496
rect 538 496 1455 524
rect 538 524 566 623
rect 569 357 581 391
rect 569 629 581 663
rect 615 -17 673 17
rect 615 1071 673 1105
rect 707 -17 765 17
rect 707 1071 765 1105
rect 799 -17 857 17
rect 799 1071 857 1105
rect 891 -17 949 17
rect 891 79 949 85
rect 891 85 903 119
rect 891 119 949 125
rect 891 1071 949 1105
rect 937 85 949 88
rect 937 88 1087 116
rect 937 116 949 119
rect 983 -17 1041 17
rect 983 1071 1041 1105
rect 1075 -17 1133 17
rect 1075 79 1133 85
rect 1075 85 1087 88
rect 1075 116 1087 119
rect 1075 119 1133 125
rect 1075 1071 1133 1105
rect 1090 125 1118 156
rect 1090 156 1302 184
rect 1121 85 1133 119
rect 1121 419 1179 425
rect 1121 425 1133 459
rect 1121 459 1179 465
rect 1136 360 1210 388
rect 1136 388 1164 419
rect 1167 -17 1225 17
rect 1167 283 1225 289
rect 1167 289 1179 323
rect 1167 323 1225 329
rect 1167 425 1179 459
rect 1167 1071 1225 1105
rect 1182 329 1210 360
rect 1213 289 1225 323
rect 1259 -17 1317 17
rect 1259 215 1317 221
rect 1259 221 1271 255
rect 1259 255 1317 261
rect 1259 1071 1317 1105
rect 1274 184 1302 215
rect 1305 221 1317 255
rect 1351 -17 1409 17
rect 1351 1071 1409 1105
rect 1443 -17 1501 17
rect 1443 487 1501 493
rect 1443 493 1455 496
rect 1443 524 1455 527
rect 1443 527 1501 533
rect 1443 1071 1501 1105
rect 1489 493 1501 527
rect 1535 -17 1593 17
rect 1535 1071 1593 1105
rect 1627 -17 1656 17
rect 1627 1071 1656 1105
<< ndiff >>
rect 67 55 123 69
rect 67 69 75 103
rect 67 103 123 137
rect 67 137 75 171
rect 67 171 123 185
rect 67 239 123 253
rect 67 253 75 287
rect 67 287 123 321
rect 67 321 75 355
rect 67 355 123 369
rect 109 69 123 103
rect 109 137 123 171
rect 109 253 123 287
rect 109 321 123 355
rect 153 55 209 69
rect 153 69 167 103
rect 153 103 209 137
rect 153 137 167 171
rect 153 171 209 185
rect 153 239 209 253
rect 153 253 167 287
rect 153 287 209 321
rect 153 321 167 355
rect 153 355 209 369
rect 201 69 209 103
rect 201 137 209 171
rect 201 253 209 287
rect 201 321 209 355
rect 343 55 399 69
rect 343 69 351 103
rect 343 103 399 137
rect 343 137 351 171
rect 343 171 399 185
rect 343 239 399 253
rect 343 253 351 287
rect 343 287 399 321
rect 343 321 351 355
rect 343 355 399 369
rect 385 69 399 103
rect 385 137 399 171
rect 385 253 399 287
rect 385 321 399 355
rect 429 55 491 139
rect 429 139 443 173
rect 429 173 491 185
rect 429 239 491 323
rect 429 323 443 357
rect 429 357 491 369
rect 477 139 491 173
rect 477 323 491 357
rect 521 55 583 139
rect 521 139 535 173
rect 521 173 583 185
rect 521 239 583 323
rect 521 323 535 357
rect 521 357 583 369
rect 569 139 583 173
rect 569 323 583 357
rect 613 55 675 139
rect 613 139 627 173
rect 613 173 675 185
rect 613 239 675 323
rect 613 323 627 357
rect 613 357 675 369
rect 661 139 675 173
rect 661 323 675 357
rect 705 55 761 69
rect 705 69 719 103
rect 705 103 761 137
rect 705 137 719 171
rect 705 171 761 185
rect 705 239 761 253
rect 705 253 719 287
rect 705 287 761 321
rect 705 321 719 355
rect 705 355 761 369
rect 753 69 761 103
rect 753 137 761 171
rect 753 253 761 287
rect 753 321 761 355
rect 895 55 951 139
rect 895 139 903 173
rect 895 173 951 185
rect 895 239 951 323
rect 895 323 903 357
rect 895 357 951 369
rect 937 139 951 173
rect 937 323 951 357
rect 981 55 1043 69
rect 981 69 995 103
rect 981 103 1043 137
rect 981 137 995 171
rect 981 171 1043 185
rect 981 239 1043 253
rect 981 253 995 287
rect 981 287 1043 321
rect 981 321 995 355
rect 981 355 1043 369
rect 1029 69 1043 103
rect 1029 137 1043 171
rect 1029 253 1043 287
rect 1029 321 1043 355
rect 1073 55 1135 139
rect 1073 139 1087 173
rect 1073 173 1135 185
rect 1073 239 1135 323
rect 1073 323 1087 357
rect 1073 357 1135 369
rect 1121 139 1135 173
rect 1121 323 1135 357
rect 1165 55 1227 139
rect 1165 139 1179 173
rect 1165 173 1227 185
rect 1165 239 1227 323
rect 1165 323 1179 357
rect 1165 357 1227 369
rect 1213 139 1227 173
rect 1213 323 1227 357
rect 1257 55 1313 139
rect 1257 139 1271 173
rect 1257 173 1313 185
rect 1257 239 1313 323
rect 1257 323 1271 357
rect 1257 357 1313 369
rect 1305 139 1313 173
rect 1305 323 1313 357
rect 1447 55 1503 69
rect 1447 69 1455 103
rect 1447 103 1503 137
rect 1447 137 1455 171
rect 1447 171 1503 185
rect 1447 239 1503 253
rect 1447 253 1455 287
rect 1447 287 1503 321
rect 1447 321 1455 355
rect 1447 355 1503 369
rect 1489 69 1503 103
rect 1489 137 1503 171
rect 1489 253 1503 287
rect 1489 321 1503 355
rect 1533 55 1589 69
rect 1533 69 1547 103
rect 1533 103 1589 137
rect 1533 137 1547 171
rect 1533 171 1589 185
rect 1533 239 1589 253
rect 1533 253 1547 287
rect 1533 287 1589 321
rect 1533 321 1547 355
rect 1533 355 1589 369
rect 1581 69 1589 103
rect 1581 137 1589 171
rect 1581 253 1589 287
rect 1581 321 1589 355
<< ndiffc >>
rect 75 69 109 103
rect 75 137 109 171
rect 75 253 109 287
rect 75 321 109 355
rect 167 69 201 103
rect 167 137 201 171
rect 167 253 201 287
rect 167 321 201 355
rect 351 69 385 103
rect 351 137 385 171
rect 351 253 385 287
rect 351 321 385 355
rect 443 139 477 173
rect 443 323 477 357
rect 535 139 569 173
rect 535 323 569 357
rect 627 139 661 173
rect 627 323 661 357
rect 719 69 753 103
rect 719 137 753 171
rect 719 253 753 287
rect 719 321 753 355
rect 903 139 937 173
rect 903 323 937 357
rect 995 69 1029 103
rect 995 137 1029 171
rect 995 253 1029 287
rect 995 321 1029 355
rect 1087 139 1121 173
rect 1087 323 1121 357
rect 1179 139 1213 173
rect 1179 323 1213 357
rect 1271 139 1305 173
rect 1271 323 1305 357
rect 1455 69 1489 103
rect 1455 137 1489 171
rect 1455 253 1489 287
rect 1455 321 1489 355
rect 1547 69 1581 103
rect 1547 137 1581 171
rect 1547 253 1581 287
rect 1547 321 1581 355
<< nwell >>
rect -38 526 1694 1126
<< pdiff >>
rect 67 579 123 594
rect 67 594 75 628
rect 67 628 123 662
rect 67 662 75 696
rect 67 696 123 730
rect 67 730 75 764
rect 67 764 123 779
rect 67 833 123 848
rect 67 848 75 882
rect 67 882 123 916
rect 67 916 75 950
rect 67 950 123 984
rect 67 984 75 1018
rect 67 1018 123 1033
rect 109 594 123 628
rect 109 662 123 696
rect 109 730 123 764
rect 109 848 123 882
rect 109 916 123 950
rect 109 984 123 1018
rect 153 579 203 695
rect 153 695 218 720
rect 153 720 167 754
rect 153 754 218 779
rect 153 833 203 949
rect 153 949 218 974
rect 153 974 167 1008
rect 153 1008 218 1033
rect 201 720 218 754
rect 201 974 218 1008
rect 248 695 301 720
rect 248 720 259 754
rect 248 754 301 779
rect 248 949 301 974
rect 248 974 259 1008
rect 248 1008 301 1033
rect 293 720 301 754
rect 293 974 301 1008
rect 1355 695 1408 720
rect 1355 720 1363 754
rect 1355 754 1408 779
rect 1355 949 1408 974
rect 1355 974 1363 1008
rect 1355 1008 1408 1033
rect 1397 720 1408 754
rect 1397 974 1408 1008
rect 1438 695 1503 720
rect 1438 720 1455 754
rect 1438 754 1503 779
rect 1438 949 1503 974
rect 1438 974 1455 1008
rect 1438 1008 1503 1033
rect 1453 579 1503 695
rect 1453 833 1503 949
rect 1489 720 1503 754
rect 1489 974 1503 1008
rect 1533 579 1589 594
rect 1533 594 1547 628
rect 1533 628 1589 662
rect 1533 662 1547 696
rect 1533 696 1589 730
rect 1533 730 1547 764
rect 1533 764 1589 779
rect 1533 833 1589 848
rect 1533 848 1547 882
rect 1533 882 1589 916
rect 1533 916 1547 950
rect 1533 950 1589 984
rect 1533 984 1547 1018
rect 1533 1018 1589 1033
rect 1581 594 1589 628
rect 1581 662 1589 696
rect 1581 730 1589 764
rect 1581 848 1589 882
rect 1581 916 1589 950
rect 1581 984 1589 1018
<< pdiffc >>
rect 75 594 109 628
rect 75 662 109 696
rect 75 730 109 764
rect 75 848 109 882
rect 75 916 109 950
rect 75 984 109 1018
rect 167 720 201 754
rect 167 974 201 1008
rect 259 720 293 754
rect 259 974 293 1008
rect 1363 720 1397 754
rect 1363 974 1397 1008
rect 1455 720 1489 754
rect 1455 974 1489 1008
rect 1547 594 1581 628
rect 1547 662 1581 696
rect 1547 730 1581 764
rect 1547 848 1581 882
rect 1547 916 1581 950
rect 1547 984 1581 1018
<< poly >>
rect 123 29 153 55
rect 123 185 153 239
rect 123 369 153 477
rect 123 477 260 493
rect 123 493 216 527
rect 123 527 260 543
rect 123 543 153 579
rect 123 779 153 833
rect 123 1033 153 1059
rect 218 543 248 695
rect 218 779 248 949
rect 218 1033 248 1059
rect 250 493 260 527
rect 387 409 441 425
rect 387 425 397 459
rect 387 459 441 475
rect 399 29 429 55
rect 399 185 429 239
rect 399 369 429 409
rect 431 425 441 459
rect 479 545 533 561
rect 479 561 489 595
rect 479 595 533 611
rect 491 29 521 55
rect 491 185 521 239
rect 491 369 521 545
rect 523 561 533 595
rect 571 409 625 425
rect 571 425 581 459
rect 571 459 625 475
rect 583 29 613 55
rect 583 185 613 239
rect 583 369 613 409
rect 615 425 625 459
rect 663 545 717 561
rect 663 561 673 595
rect 663 595 717 611
rect 675 29 705 55
rect 675 185 705 239
rect 675 369 705 545
rect 707 561 717 595
rect 939 545 993 561
rect 939 561 949 595
rect 939 595 993 611
rect 951 29 981 55
rect 951 185 981 239
rect 951 369 981 545
rect 983 561 993 595
rect 1031 409 1085 425
rect 1031 425 1041 459
rect 1031 459 1085 475
rect 1043 29 1073 55
rect 1043 185 1073 239
rect 1043 369 1073 409
rect 1075 425 1085 459
rect 1123 545 1177 561
rect 1123 561 1133 595
rect 1123 595 1177 611
rect 1135 29 1165 55
rect 1135 185 1165 239
rect 1135 369 1165 545
rect 1167 561 1177 595
rect 1215 409 1269 425
rect 1215 425 1225 459
rect 1215 459 1269 475
rect 1227 29 1257 55
rect 1227 185 1257 239
rect 1227 369 1257 409
rect 1259 425 1269 459
rect 1396 477 1533 493
rect 1396 493 1406 527
rect 1396 527 1533 543
rect 1408 543 1438 695
rect 1408 779 1438 949
rect 1408 1033 1438 1059
rect 1440 493 1533 527
rect 1503 29 1533 55
rect 1503 185 1533 239
rect 1503 369 1533 477
rect 1503 543 1533 579
rect 1503 779 1533 833
rect 1503 1033 1533 1059
<< polycont >>
rect 216 493 250 527
rect 397 425 431 459
rect 489 561 523 595
rect 581 425 615 459
rect 673 561 707 595
rect 949 561 983 595
rect 1041 425 1075 459
rect 1133 561 1167 595
rect 1225 425 1259 459
rect 1406 493 1440 527
<< pwell >>
rect 0 0 1656 526
<< scnmos >>
rect 123 55 153 185
rect 123 239 153 369
rect 399 55 429 185
rect 399 239 429 369
rect 491 55 521 185
rect 491 239 521 369
rect 583 55 613 185
rect 583 239 613 369
rect 675 55 705 185
rect 675 239 705 369
rect 951 55 981 185
rect 951 239 981 369
rect 1043 55 1073 185
rect 1043 239 1073 369
rect 1135 55 1165 185
rect 1135 239 1165 369
rect 1227 55 1257 185
rect 1227 239 1257 369
rect 1503 55 1533 185
rect 1503 239 1533 369
<< scpmos >>
rect 123 579 153 779
rect 123 833 153 1033
rect 218 695 248 779
rect 218 949 248 1033
rect 1408 695 1438 779
rect 1408 949 1438 1033
rect 1503 579 1533 779
rect 1503 833 1533 1033
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 1071 155 1105
rect 213 -17 247 17
rect 213 1071 247 1105
rect 305 -17 339 17
rect 305 1071 339 1105
rect 397 -17 431 17
rect 397 1071 431 1105
rect 489 -17 523 17
rect 489 1071 523 1105
rect 535 357 569 391
rect 535 629 569 663
rect 581 -17 615 17
rect 581 1071 615 1105
rect 673 -17 707 17
rect 673 1071 707 1105
rect 765 -17 799 17
rect 765 1071 799 1105
rect 857 -17 891 17
rect 857 1071 891 1105
rect 903 85 937 119
rect 949 -17 983 17
rect 949 1071 983 1105
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
rect 1087 85 1121 119
rect 1133 -17 1167 17
rect 1133 425 1167 459
rect 1133 1071 1167 1105
rect 1179 289 1213 323
rect 1225 -17 1259 17
rect 1225 1071 1259 1105
rect 1271 221 1305 255
rect 1317 -17 1351 17
rect 1317 1071 1351 1105
rect 1409 -17 1443 17
rect 1409 1071 1443 1105
rect 1455 493 1489 527
rect 1501 -17 1535 17
rect 1501 1071 1535 1105
rect 1593 -17 1627 17
rect 1593 1071 1627 1105
<< labels >>
rlabel locali s 29 493 63 527 0 X
port 13 nsew signal output
rlabel locali s 1593 493 1627 527 0 X_N
port 14 nsew signal output
rlabel locali s 1133 561 1167 595 0 A1
port 1 nsew signal input
rlabel locali s 489 561 523 595 0 A1_N
port 2 nsew signal input
rlabel locali s 1225 425 1259 459 0 A2
port 3 nsew signal input
rlabel locali s 397 425 431 459 0 A2_N
port 4 nsew signal input
rlabel locali s 1041 425 1075 459 0 B1
port 5 nsew signal input
rlabel locali s 581 425 615 459 0 B1_N
port 6 nsew signal input
rlabel locali s 949 561 983 595 0 B2
port 7 nsew signal input
rlabel locali s 673 561 707 595 0 B2_N
port 8 nsew signal input
rlabel metal1 s 0 -48 1656 48 0 VGND
port 9 nsew ground bidirectional abutment
rlabel metal1 s 0 1040 1656 1136 0 VPWR
port 12 nsew power bidirectional abutment
rlabel pwell s 29 0 63 34 0 VNB
port 10 nsew ground bidirectional
rlabel nwell s 29 1054 63 1088 0 VPB
port 11 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1656 1088
string LEFclass CORE
string LEFsite trz16
string LEFsymmetry X Y
<< end >>
