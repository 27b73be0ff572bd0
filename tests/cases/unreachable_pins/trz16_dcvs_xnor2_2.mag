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
rect 259 697 661 720
rect 259 754 293 974
rect 259 1008 293 1024
rect 293 720 661 731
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
rect 443 55 477 85
rect 443 85 535 119
rect 443 119 477 139
rect 443 173 477 323
rect 443 357 477 373
rect 523 -17 581 17
rect 523 1071 581 1105
rect 535 255 569 493
rect 615 -17 673 17
rect 615 1071 673 1105
rect 627 55 661 139
rect 627 173 661 323
rect 627 663 661 697
rect 657 561 673 595
rect 707 -17 765 17
rect 707 561 857 595
rect 707 1071 765 1105
rect 719 55 753 85
rect 719 119 753 139
rect 719 173 753 323
rect 719 357 753 373
rect 753 425 761 459
rect 753 629 983 663
rect 795 425 811 459
rect 799 -17 857 17
rect 799 1071 857 1105
rect 811 55 845 139
rect 811 173 845 221
rect 811 255 845 323
rect 811 357 845 373
rect 845 425 861 459
rect 891 -17 949 17
rect 891 1071 949 1105
rect 895 425 903 459
rect 903 55 937 85
rect 903 119 937 139
rect 903 173 937 323
rect 903 357 937 373
rect 933 561 949 595
rect 949 595 983 629
rect 983 -17 1041 17
rect 983 561 999 595
rect 983 1071 1041 1105
rect 995 55 1029 139
rect 995 173 1029 289
rect 995 357 1029 373
rect 1075 -17 1133 17
rect 1075 1071 1133 1105
rect 1167 -17 1225 17
rect 1167 1071 1225 1105
rect 1179 55 1213 85
rect 1179 119 1213 139
rect 1179 173 1213 323
rect 1179 357 1213 373
rect 1209 425 1225 459
rect 1259 -17 1317 17
rect 1259 425 1275 459
rect 1259 1071 1317 1105
rect 1271 17 1305 69
rect 1271 103 1305 137
rect 1271 171 1305 253
rect 1271 287 1305 321
rect 1271 355 1305 371
rect 1317 527 1351 561
rect 1317 561 1397 595
rect 1351 -17 1409 17
rect 1351 1071 1409 1105
rect 1363 595 1397 720
rect 1363 754 1397 974
rect 1363 1008 1397 1024
rect 1390 493 1406 527
rect 1409 459 1443 493
rect 1440 493 1456 527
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
rect 523 79 581 85
rect 523 85 535 119
rect 523 119 581 125
rect 523 215 581 221
rect 523 221 535 255
rect 523 255 581 261
rect 523 1071 581 1105
rect 569 85 581 88
rect 569 88 719 116
rect 569 116 581 119
rect 569 221 581 224
rect 569 224 811 252
rect 569 252 581 255
rect 615 -17 673 17
rect 615 351 673 357
rect 615 357 627 391
rect 615 391 673 397
rect 615 623 673 629
rect 615 629 627 663
rect 615 663 673 669
rect 615 1071 673 1105
rect 630 292 995 320
rect 630 320 658 351
rect 630 397 658 623
rect 661 357 673 391
rect 661 629 673 663
rect 707 -17 765 17
rect 707 79 765 85
rect 707 85 719 88
rect 707 116 719 119
rect 707 119 765 125
rect 707 419 765 425
rect 707 425 719 459
rect 707 459 765 465
rect 707 623 765 629
rect 707 629 719 663
rect 707 663 765 669
rect 707 1071 765 1105
rect 722 465 750 623
rect 753 85 765 119
rect 753 425 765 459
rect 753 629 765 663
rect 799 -17 857 17
rect 799 215 857 221
rect 799 221 811 224
rect 799 252 811 255
rect 799 255 857 261
rect 799 1071 857 1105
rect 845 221 857 255
rect 845 555 903 561
rect 845 561 857 595
rect 845 595 903 601
rect 860 496 934 524
rect 860 524 888 555
rect 891 -17 949 17
rect 891 79 949 85
rect 891 85 903 119
rect 891 119 949 125
rect 891 419 949 425
rect 891 425 903 459
rect 891 459 949 465
rect 891 561 903 595
rect 891 1071 949 1105
rect 906 465 934 496
rect 937 85 949 88
rect 937 88 1179 116
rect 937 116 949 119
rect 937 425 949 459
rect 983 -17 1041 17
rect 983 283 1041 289
rect 983 289 995 292
rect 983 320 995 323
rect 983 323 1041 329
rect 983 1071 1041 1105
rect 998 329 1026 360
rect 998 360 1348 388
rect 1029 289 1041 323
rect 1075 -17 1133 17
rect 1075 1071 1133 1105
rect 1167 -17 1225 17
rect 1167 79 1225 85
rect 1167 85 1179 88
rect 1167 116 1179 119
rect 1167 119 1225 125
rect 1167 1071 1225 1105
rect 1213 85 1225 119
rect 1259 -17 1317 17
rect 1259 1071 1317 1105
rect 1320 388 1348 428
rect 1320 428 1409 456
rect 1351 -17 1409 17
rect 1351 1071 1409 1105
rect 1397 419 1455 425
rect 1397 425 1409 428
rect 1397 456 1409 459
rect 1397 459 1455 465
rect 1443 -17 1501 17
rect 1443 425 1455 459
rect 1443 1071 1501 1105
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
rect 429 55 485 139
rect 429 139 443 173
rect 429 173 485 185
rect 429 239 485 323
rect 429 323 443 357
rect 429 357 485 369
rect 477 139 485 173
rect 477 323 485 357
rect 619 55 675 139
rect 619 139 627 173
rect 619 173 675 185
rect 619 239 675 323
rect 619 323 627 357
rect 619 357 675 369
rect 661 139 675 173
rect 661 323 675 357
rect 705 55 767 139
rect 705 139 719 173
rect 705 173 767 185
rect 705 239 767 323
rect 705 323 719 357
rect 705 357 767 369
rect 753 139 767 173
rect 753 323 767 357
rect 797 55 859 139
rect 797 139 811 173
rect 797 173 859 185
rect 797 239 859 323
rect 797 323 811 357
rect 797 357 859 369
rect 845 139 859 173
rect 845 323 859 357
rect 889 55 951 139
rect 889 139 903 173
rect 889 173 951 185
rect 889 239 951 323
rect 889 323 903 357
rect 889 357 951 369
rect 937 139 951 173
rect 937 323 951 357
rect 981 55 1037 139
rect 981 139 995 173
rect 981 173 1037 185
rect 981 239 1037 323
rect 981 323 995 357
rect 981 357 1037 369
rect 1029 139 1037 173
rect 1029 323 1037 357
rect 1171 55 1227 139
rect 1171 139 1179 173
rect 1171 173 1227 185
rect 1171 239 1227 323
rect 1171 323 1179 357
rect 1171 357 1227 369
rect 1213 139 1227 173
rect 1213 323 1227 357
rect 1257 55 1313 69
rect 1257 69 1271 103
rect 1257 103 1313 137
rect 1257 137 1271 171
rect 1257 171 1313 185
rect 1257 239 1313 253
rect 1257 253 1271 287
rect 1257 287 1313 321
rect 1257 321 1271 355
rect 1257 355 1313 369
rect 1305 69 1313 103
rect 1305 137 1313 171
rect 1305 253 1313 287
rect 1305 321 1313 355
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
rect 627 139 661 173
rect 627 323 661 357
rect 719 139 753 173
rect 719 323 753 357
rect 811 139 845 173
rect 811 323 845 357
rect 903 139 937 173
rect 903 323 937 357
rect 995 139 1029 173
rect 995 323 1029 357
rect 1179 139 1213 173
rect 1179 323 1213 357
rect 1271 69 1305 103
rect 1271 137 1305 171
rect 1271 253 1305 287
rect 1271 321 1305 355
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
rect 663 545 717 561
rect 663 561 673 595
rect 663 595 717 611
rect 675 29 705 55
rect 675 185 705 239
rect 675 369 705 545
rect 707 561 717 595
rect 751 409 805 425
rect 751 425 761 459
rect 751 459 805 475
rect 767 29 797 55
rect 767 185 797 239
rect 767 369 797 409
rect 795 425 805 459
rect 851 409 905 425
rect 851 425 861 459
rect 851 459 905 475
rect 859 29 889 55
rect 859 185 889 239
rect 859 369 889 409
rect 895 425 905 459
rect 939 545 993 561
rect 939 561 949 595
rect 939 595 993 611
rect 951 29 981 55
rect 951 185 981 239
rect 951 369 981 545
rect 983 561 993 595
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
rect 673 561 707 595
rect 761 425 795 459
rect 861 425 895 459
rect 949 561 983 595
rect 1225 425 1259 459
rect 1406 493 1440 527
<< pwell >>
rect 0 0 1656 526
<< scnmos >>
rect 123 55 153 185
rect 123 239 153 369
rect 399 55 429 185
rect 399 239 429 369
rect 675 55 705 185
rect 675 239 705 369
rect 767 55 797 185
rect 767 239 797 369
rect 859 55 889 185
rect 859 239 889 369
rect 951 55 981 185
rect 951 239 981 369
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
rect 535 85 569 119
rect 535 221 569 255
rect 581 -17 615 17
rect 581 1071 615 1105
rect 627 357 661 391
rect 627 629 661 663
rect 673 -17 707 17
rect 673 1071 707 1105
rect 719 85 753 119
rect 719 425 753 459
rect 719 629 753 663
rect 765 -17 799 17
rect 765 1071 799 1105
rect 811 221 845 255
rect 857 -17 891 17
rect 857 561 891 595
rect 857 1071 891 1105
rect 903 85 937 119
rect 903 425 937 459
rect 949 -17 983 17
rect 949 1071 983 1105
rect 995 289 1029 323
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
rect 1133 -17 1167 17
rect 1133 1071 1167 1105
rect 1179 85 1213 119
rect 1225 -17 1259 17
rect 1225 1071 1259 1105
rect 1317 -17 1351 17
rect 1317 1071 1351 1105
rect 1409 -17 1443 17
rect 1409 425 1443 459
rect 1409 1071 1443 1105
rect 1501 -17 1535 17
rect 1501 1071 1535 1105
rect 1593 -17 1627 17
rect 1593 1071 1627 1105
<< labels >>
rlabel locali s 29 493 63 527 0 Y
port 9 nsew signal output
rlabel locali s 1593 493 1627 527 0 Y_N
port 10 nsew signal output
rlabel locali s 673 561 707 595 0 A
port 1 nsew signal input
rlabel locali s 949 561 983 595 0 A_N
port 2 nsew signal input
rlabel locali s 1225 425 1259 459 0 B
port 3 nsew signal input
rlabel locali s 397 425 431 459 0 B_N
port 4 nsew signal input
rlabel metal1 s 0 -48 1656 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel metal1 s 0 1040 1656 1136 0 VPWR
port 8 nsew power bidirectional abutment
rlabel pwell s 29 0 63 34 0 VNB
port 6 nsew ground bidirectional
rlabel nwell s 29 1054 63 1088 0 VPB
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1656 1088
string LEFclass CORE
string LEFsite trz16
string LEFsymmetry X Y
<< end >>
