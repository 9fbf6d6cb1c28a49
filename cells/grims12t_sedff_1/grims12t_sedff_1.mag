magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1308 3284 2124
<< nwell >>
rect 0 392 2024 854
<< pwell >>
rect 0 0 2024 392
<< scnmos >>
rect 80 236 110 320
rect 414 236 444 320
rect 1122 246 1152 318
rect 1208 246 1238 318
rect 1430 246 1460 318
rect 1516 246 1546 318
rect 1614 246 1644 318
rect 80 58 110 142
rect 185 58 215 142
rect 291 58 321 142
rect 414 58 444 142
rect 546 58 576 142
rect 632 58 662 142
rect 718 58 748 142
rect 908 58 938 142
rect 1018 58 1048 142
rect 1208 58 1238 130
rect 1768 58 1798 142
rect 1878 58 1908 188
<< scpmos >>
rect 1292 665 1376 695
rect 1122 428 1152 512
rect 1208 428 1238 512
rect 1430 428 1460 512
rect 1516 428 1546 512
<< scpmoshvt >>
rect 80 684 110 768
rect 414 684 444 768
rect 1614 684 1644 768
rect 80 440 110 568
rect 185 440 215 568
rect 291 440 321 568
rect 414 440 444 568
rect 546 440 576 568
rect 632 440 662 568
rect 718 440 748 568
rect 908 428 938 512
rect 1018 428 1048 512
rect 1878 568 1908 768
rect 1768 428 1798 512
<< ndiff >>
rect 27 295 80 320
rect 27 261 35 295
rect 69 261 80 295
rect 27 236 80 261
rect 110 295 163 320
rect 110 261 121 295
rect 155 261 163 295
rect 110 236 163 261
rect 361 295 414 320
rect 361 261 369 295
rect 403 261 414 295
rect 361 236 414 261
rect 444 295 497 320
rect 444 261 455 295
rect 489 261 497 295
rect 444 236 497 261
rect 1069 299 1122 318
rect 1069 265 1077 299
rect 1111 265 1122 299
rect 1069 246 1122 265
rect 1152 299 1208 318
rect 1152 265 1163 299
rect 1197 265 1208 299
rect 1152 246 1208 265
rect 1238 299 1291 318
rect 1238 265 1249 299
rect 1283 265 1291 299
rect 1238 246 1291 265
rect 1377 299 1430 318
rect 1377 265 1385 299
rect 1419 265 1430 299
rect 1377 246 1430 265
rect 1460 299 1516 318
rect 1460 265 1471 299
rect 1505 265 1516 299
rect 1460 246 1516 265
rect 1546 246 1614 318
rect 1644 289 1701 318
rect 1644 255 1655 289
rect 1689 255 1701 289
rect 1644 246 1701 255
rect 27 117 80 142
rect 27 83 35 117
rect 69 83 80 117
rect 27 58 80 83
rect 110 58 185 142
rect 215 117 291 142
rect 215 83 233 117
rect 267 83 291 117
rect 215 58 291 83
rect 321 58 414 142
rect 444 117 546 142
rect 444 83 455 117
rect 489 83 546 117
rect 444 58 546 83
rect 576 117 632 142
rect 576 83 587 117
rect 621 83 632 117
rect 576 58 632 83
rect 662 58 718 142
rect 748 117 801 142
rect 748 83 759 117
rect 793 83 801 117
rect 748 58 801 83
rect 855 117 908 142
rect 855 83 863 117
rect 897 83 908 117
rect 855 58 908 83
rect 938 117 1018 142
rect 938 83 973 117
rect 1007 83 1018 117
rect 938 58 1018 83
rect 1048 117 1101 142
rect 1828 142 1878 188
rect 1048 83 1059 117
rect 1093 83 1101 117
rect 1048 58 1101 83
rect 1155 117 1208 130
rect 1155 83 1163 117
rect 1197 83 1208 117
rect 1155 58 1208 83
rect 1238 117 1291 130
rect 1238 83 1249 117
rect 1283 83 1291 117
rect 1238 58 1291 83
rect 1715 117 1768 142
rect 1715 83 1723 117
rect 1757 83 1768 117
rect 1715 58 1768 83
rect 1798 117 1878 142
rect 1798 83 1809 117
rect 1843 83 1878 117
rect 1798 58 1878 83
rect 1908 137 1961 188
rect 1908 103 1919 137
rect 1953 103 1961 137
rect 1908 58 1961 103
<< pdiff >>
rect 27 734 80 768
rect 27 700 35 734
rect 69 700 80 734
rect 27 684 80 700
rect 110 751 163 768
rect 110 717 121 751
rect 155 717 163 751
rect 110 684 163 717
rect 361 734 414 768
rect 361 700 369 734
rect 403 700 414 734
rect 361 684 414 700
rect 444 734 497 768
rect 444 700 455 734
rect 489 700 497 734
rect 444 684 497 700
rect 1292 740 1376 752
rect 1292 706 1317 740
rect 1351 706 1376 740
rect 1292 695 1376 706
rect 1561 734 1614 768
rect 1561 700 1569 734
rect 1603 700 1614 734
rect 1561 684 1614 700
rect 1644 734 1697 768
rect 1644 700 1655 734
rect 1689 700 1697 734
rect 1644 684 1697 700
rect 1801 717 1878 768
rect 27 537 80 568
rect 27 503 35 537
rect 69 503 80 537
rect 27 440 80 503
rect 110 537 185 568
rect 110 503 121 537
rect 155 503 185 537
rect 110 440 185 503
rect 215 537 291 568
rect 215 503 233 537
rect 267 503 291 537
rect 215 440 291 503
rect 321 553 414 568
rect 321 519 369 553
rect 403 519 414 553
rect 321 440 414 519
rect 444 537 546 568
rect 444 503 455 537
rect 489 503 546 537
rect 444 440 546 503
rect 576 537 632 568
rect 576 503 587 537
rect 621 503 632 537
rect 576 440 632 503
rect 662 537 718 568
rect 662 503 673 537
rect 707 503 718 537
rect 662 440 718 503
rect 748 537 801 568
rect 748 503 759 537
rect 793 503 801 537
rect 1292 654 1376 665
rect 1292 620 1317 654
rect 1351 620 1376 654
rect 1292 608 1376 620
rect 748 440 801 503
rect 855 487 908 512
rect 855 453 863 487
rect 897 453 908 487
rect 855 428 908 453
rect 938 487 1018 512
rect 938 453 973 487
rect 1007 453 1018 487
rect 938 428 1018 453
rect 1048 487 1122 512
rect 1048 453 1069 487
rect 1103 453 1122 487
rect 1048 428 1122 453
rect 1152 487 1208 512
rect 1152 453 1163 487
rect 1197 453 1208 487
rect 1152 428 1208 453
rect 1238 487 1291 512
rect 1238 453 1249 487
rect 1283 453 1291 487
rect 1238 428 1291 453
rect 1377 487 1430 512
rect 1377 453 1385 487
rect 1419 453 1430 487
rect 1377 428 1430 453
rect 1460 487 1516 512
rect 1460 453 1471 487
rect 1505 453 1516 487
rect 1460 428 1516 453
rect 1546 487 1599 512
rect 1546 453 1557 487
rect 1591 453 1599 487
rect 1546 428 1599 453
rect 1801 683 1809 717
rect 1843 683 1878 717
rect 1801 629 1878 683
rect 1801 595 1809 629
rect 1843 595 1878 629
rect 1801 568 1878 595
rect 1908 717 1961 768
rect 1908 683 1919 717
rect 1953 683 1961 717
rect 1908 629 1961 683
rect 1908 595 1919 629
rect 1953 595 1961 629
rect 1908 568 1961 595
rect 1715 487 1768 512
rect 1715 453 1723 487
rect 1757 453 1768 487
rect 1715 428 1768 453
rect 1798 487 1851 512
rect 1798 453 1809 487
rect 1843 453 1851 487
rect 1798 428 1851 453
<< ndiffc >>
rect 35 261 69 295
rect 121 261 155 295
rect 369 261 403 295
rect 455 261 489 295
rect 1077 265 1111 299
rect 1163 265 1197 299
rect 1249 265 1283 299
rect 1385 265 1419 299
rect 1471 265 1505 299
rect 1655 255 1689 289
rect 35 83 69 117
rect 233 83 267 117
rect 455 83 489 117
rect 587 83 621 117
rect 759 83 793 117
rect 863 83 897 117
rect 973 83 1007 117
rect 1059 83 1093 117
rect 1163 83 1197 117
rect 1249 83 1283 117
rect 1723 83 1757 117
rect 1809 83 1843 117
rect 1919 103 1953 137
<< pdiffc >>
rect 35 700 69 734
rect 121 717 155 751
rect 369 700 403 734
rect 455 700 489 734
rect 1317 706 1351 740
rect 1569 700 1603 734
rect 1655 700 1689 734
rect 35 503 69 537
rect 121 503 155 537
rect 233 503 267 537
rect 369 519 403 553
rect 455 503 489 537
rect 587 503 621 537
rect 673 503 707 537
rect 759 503 793 537
rect 1317 620 1351 654
rect 863 453 897 487
rect 973 453 1007 487
rect 1069 453 1103 487
rect 1163 453 1197 487
rect 1249 453 1283 487
rect 1385 453 1419 487
rect 1471 453 1505 487
rect 1557 453 1591 487
rect 1809 683 1843 717
rect 1809 595 1843 629
rect 1919 683 1953 717
rect 1919 595 1953 629
rect 1723 453 1757 487
rect 1809 453 1843 487
<< poly >>
rect 80 768 110 794
rect 414 768 444 794
rect 1614 768 1644 794
rect 1878 768 1908 794
rect 534 734 588 750
rect 534 700 544 734
rect 578 700 588 734
rect 534 684 588 700
rect 706 734 760 750
rect 706 700 716 734
rect 750 700 760 734
rect 706 684 760 700
rect 80 568 110 684
rect 279 655 333 671
rect 279 621 289 655
rect 323 621 333 655
rect 279 605 333 621
rect 185 568 215 594
rect 291 568 321 605
rect 414 568 444 684
rect 546 568 576 684
rect 632 568 662 594
rect 718 568 748 684
rect 1208 665 1292 695
rect 1376 665 1402 695
rect 1094 653 1148 655
rect 1094 639 1152 653
rect 994 593 1048 609
rect 994 559 1004 593
rect 1038 559 1048 593
rect 1094 605 1104 639
rect 1138 605 1152 639
rect 1094 589 1152 605
rect 994 543 1048 559
rect 908 512 938 538
rect 1018 512 1048 543
rect 1122 512 1152 589
rect 1208 512 1238 665
rect 1471 653 1525 655
rect 1471 639 1546 653
rect 1471 605 1481 639
rect 1515 605 1546 639
rect 1471 589 1546 605
rect 1430 512 1460 538
rect 1516 512 1546 589
rect 80 409 110 440
rect 185 409 215 440
rect 65 393 119 409
rect 65 359 75 393
rect 109 359 119 393
rect 65 343 119 359
rect 185 393 249 409
rect 185 359 205 393
rect 239 359 249 393
rect 185 343 249 359
rect 80 320 110 343
rect 80 142 110 236
rect 185 142 215 343
rect 291 142 321 440
rect 414 409 444 440
rect 402 393 456 409
rect 402 359 412 393
rect 446 359 456 393
rect 402 343 456 359
rect 414 320 444 343
rect 546 311 576 440
rect 632 409 662 440
rect 620 393 674 409
rect 620 359 630 393
rect 664 359 674 393
rect 620 343 674 359
rect 534 295 588 311
rect 534 261 544 295
rect 578 261 588 295
rect 534 245 588 261
rect 414 142 444 236
rect 546 142 576 245
rect 632 142 662 343
rect 718 142 748 440
rect 908 397 938 428
rect 908 381 976 397
rect 908 347 932 381
rect 966 347 976 381
rect 908 331 976 347
rect 908 142 938 331
rect 1018 142 1048 428
rect 1122 318 1152 428
rect 1208 388 1238 428
rect 1307 388 1361 396
rect 1430 388 1460 428
rect 1208 380 1460 388
rect 1208 358 1317 380
rect 1208 318 1238 358
rect 1307 346 1317 358
rect 1351 358 1460 380
rect 1351 346 1361 358
rect 1307 330 1361 346
rect 1430 318 1460 358
rect 1516 318 1546 428
rect 1614 406 1644 684
rect 1710 593 1764 609
rect 1710 559 1720 593
rect 1754 559 1764 593
rect 1710 557 1764 559
rect 1710 553 1783 557
rect 1710 527 1798 553
rect 1768 512 1798 527
rect 1614 390 1672 406
rect 1614 356 1628 390
rect 1662 356 1672 390
rect 1614 340 1672 356
rect 1614 318 1644 340
rect 1122 220 1152 246
rect 1208 130 1238 246
rect 1430 220 1460 246
rect 1516 133 1546 246
rect 1614 220 1644 246
rect 1768 142 1798 428
rect 1878 397 1908 568
rect 1840 381 1908 397
rect 1840 347 1850 381
rect 1884 347 1908 381
rect 1840 331 1908 347
rect 1878 188 1908 331
rect 1504 117 1558 133
rect 1504 83 1514 117
rect 1548 83 1558 117
rect 1504 67 1558 83
rect 80 32 110 58
rect 185 32 215 58
rect 291 32 321 58
rect 414 32 444 58
rect 546 32 576 58
rect 632 32 662 58
rect 718 32 748 58
rect 908 32 938 58
rect 1018 32 1048 58
rect 1208 32 1238 58
rect 1768 32 1798 58
rect 1878 32 1908 58
<< polycont >>
rect 544 700 578 734
rect 716 700 750 734
rect 289 621 323 655
rect 1004 559 1038 593
rect 1104 605 1138 639
rect 1481 605 1515 639
rect 75 359 109 393
rect 205 359 239 393
rect 412 359 446 393
rect 630 359 664 393
rect 544 261 578 295
rect 932 347 966 381
rect 1317 346 1351 380
rect 1720 559 1754 593
rect 1628 356 1662 390
rect 1850 347 1884 381
rect 1514 83 1548 117
<< locali >>
rect 0 833 2024 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1225 833
rect 1259 799 1317 833
rect 1351 799 1409 833
rect 1443 799 1501 833
rect 1535 799 1593 833
rect 1627 799 1685 833
rect 1719 799 1777 833
rect 1811 799 1869 833
rect 1903 799 1961 833
rect 1995 799 2024 833
rect 0 768 2024 799
rect 121 751 155 768
rect 19 700 35 734
rect 69 700 85 734
rect 121 701 155 717
rect 369 734 403 768
rect 1317 740 1351 768
rect 439 700 455 734
rect 489 700 544 734
rect 578 700 594 734
rect 700 700 716 734
rect 750 707 766 734
rect 750 700 1043 707
rect 289 663 323 671
rect 121 655 323 663
rect 121 629 289 655
rect 289 605 323 621
rect 369 553 403 700
rect 716 673 1043 700
rect 1655 734 1689 768
rect 1317 690 1351 706
rect 1553 700 1569 734
rect 1603 700 1619 734
rect 1301 639 1317 654
rect 121 537 155 553
rect 19 503 35 537
rect 69 503 85 537
rect 217 503 233 537
rect 267 503 283 537
rect 587 587 793 621
rect 587 537 621 587
rect 673 537 707 553
rect 369 503 403 519
rect 439 503 455 537
rect 489 503 505 537
rect 571 503 587 537
rect 621 503 637 537
rect 121 469 155 503
rect 673 469 707 503
rect 121 435 707 469
rect 759 537 793 587
rect 1004 593 1038 609
rect 1088 605 1104 639
rect 1138 620 1317 639
rect 1351 639 1367 654
rect 1351 620 1481 639
rect 1138 605 1481 620
rect 1515 605 1531 639
rect 59 391 75 393
rect 29 359 75 391
rect 109 391 125 393
rect 109 359 155 391
rect 29 357 155 359
rect 189 359 205 393
rect 239 391 255 393
rect 239 359 339 391
rect 396 359 412 393
rect 446 391 462 393
rect 446 359 523 391
rect 614 359 630 393
rect 664 359 673 393
rect 189 357 339 359
rect 397 357 523 359
rect 35 295 69 311
rect 35 208 69 261
rect 121 295 155 311
rect 121 253 155 261
rect 369 295 403 311
rect 369 253 403 261
rect 121 219 403 253
rect 455 295 489 311
rect 544 295 578 311
rect 489 261 544 295
rect 455 245 489 261
rect 544 245 578 261
rect 759 299 793 503
rect 863 559 1004 571
rect 1569 571 1603 700
rect 1655 684 1689 700
rect 1809 717 1843 768
rect 1809 629 1843 683
rect 863 537 1038 559
rect 1161 537 1283 571
rect 863 487 897 537
rect 1069 487 1103 503
rect 847 453 863 487
rect 897 453 913 487
rect 957 453 973 487
rect 1007 453 1023 487
rect 19 83 35 117
rect 69 83 85 117
rect 121 48 155 219
rect 759 185 793 265
rect 233 151 793 185
rect 233 117 267 151
rect 759 117 793 151
rect 863 117 897 453
rect 1069 437 1103 453
rect 1163 487 1197 503
rect 932 390 966 397
rect 1163 390 1197 453
rect 1249 487 1283 537
rect 1385 537 1603 571
rect 1720 593 1754 609
rect 1720 543 1754 559
rect 1385 487 1419 537
rect 1249 437 1283 453
rect 932 381 1197 390
rect 966 356 1197 381
rect 932 331 966 347
rect 1077 299 1111 315
rect 1077 249 1111 265
rect 1163 299 1197 356
rect 1317 380 1351 459
rect 1385 437 1419 453
rect 1471 487 1505 503
rect 1163 249 1197 265
rect 1249 299 1283 315
rect 1249 208 1283 265
rect 1059 174 1283 208
rect 973 117 1007 133
rect 1059 117 1093 174
rect 1317 153 1351 346
rect 1471 390 1505 453
rect 1385 299 1419 315
rect 1385 208 1419 265
rect 1471 299 1505 356
rect 1471 249 1505 265
rect 1557 487 1591 503
rect 1557 208 1591 453
rect 1723 487 1757 503
rect 1809 487 1843 595
rect 1919 717 1953 733
rect 1953 673 1959 717
rect 1919 629 1959 673
rect 1953 595 1959 629
rect 1919 530 1959 595
rect 1793 453 1809 487
rect 1843 453 1859 487
rect 1628 390 1662 406
rect 1723 390 1757 453
rect 1850 390 1884 397
rect 1662 381 1884 390
rect 1662 356 1850 381
rect 1628 340 1662 356
rect 1655 289 1689 305
rect 1655 239 1689 255
rect 1385 174 1431 208
rect 1465 174 1591 208
rect 1163 117 1197 133
rect 1723 117 1757 356
rect 1850 331 1884 347
rect 1919 220 1995 530
rect 1919 137 1959 220
rect 1809 117 1843 133
rect 217 83 233 117
rect 267 83 283 117
rect 439 83 455 117
rect 489 83 505 117
rect 571 83 587 117
rect 621 83 637 117
rect 743 83 759 117
rect 793 83 809 117
rect 847 83 863 117
rect 897 83 913 117
rect 1043 83 1059 117
rect 1093 83 1109 117
rect 1233 83 1249 117
rect 1283 83 1514 117
rect 1548 83 1564 117
rect 1707 83 1723 117
rect 1757 83 1773 117
rect 1953 103 1959 137
rect 1919 87 1959 103
rect 455 48 489 83
rect 973 48 1007 83
rect 1163 48 1197 83
rect 1809 48 1843 83
rect 0 17 2024 48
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
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2024 17
rect 0 -48 2024 -17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
rect 673 799 707 833
rect 765 799 799 833
rect 857 799 891 833
rect 949 799 983 833
rect 1041 799 1075 833
rect 1133 799 1167 833
rect 1225 799 1259 833
rect 1317 799 1351 833
rect 1409 799 1443 833
rect 1501 799 1535 833
rect 1593 799 1627 833
rect 1685 799 1719 833
rect 1777 799 1811 833
rect 1869 799 1903 833
rect 1961 799 1995 833
rect 35 700 69 734
rect 1043 673 1077 707
rect 35 503 69 537
rect 233 503 267 537
rect 455 503 489 537
rect 673 359 707 393
rect 35 174 69 208
rect 1127 537 1161 571
rect 973 453 1007 487
rect 759 265 793 299
rect 35 83 69 117
rect 1720 559 1754 593
rect 1077 265 1111 299
rect 1471 356 1505 390
rect 1919 683 1953 707
rect 1919 673 1953 683
rect 1655 255 1689 289
rect 1431 174 1465 208
rect 587 83 621 117
rect 863 83 897 117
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
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
<< metal1 >>
rect 0 833 2024 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1225 833
rect 1259 799 1317 833
rect 1351 799 1409 833
rect 1443 799 1501 833
rect 1535 799 1593 833
rect 1627 799 1685 833
rect 1719 799 1777 833
rect 1811 799 1869 833
rect 1903 799 1961 833
rect 1995 799 2024 833
rect 0 768 2024 799
rect 23 734 81 740
rect 23 700 35 734
rect 69 731 81 734
rect 69 703 704 731
rect 69 700 81 703
rect 23 694 81 700
rect 23 537 81 543
rect 23 503 35 537
rect 69 534 81 537
rect 221 537 279 543
rect 221 534 233 537
rect 69 506 233 534
rect 69 503 81 506
rect 23 497 81 503
rect 221 503 233 506
rect 267 534 279 537
rect 443 537 501 543
rect 443 534 455 537
rect 267 506 455 534
rect 267 503 279 506
rect 221 497 279 503
rect 443 503 455 506
rect 489 503 501 537
rect 443 497 501 503
rect 676 405 704 703
rect 976 499 1004 768
rect 1037 707 1083 719
rect 1037 673 1043 707
rect 1077 704 1083 707
rect 1913 707 1959 719
rect 1913 704 1919 707
rect 1077 676 1919 704
rect 1077 673 1083 676
rect 1037 661 1083 673
rect 1913 673 1919 676
rect 1953 673 1959 707
rect 1913 661 1959 673
rect 1714 593 1760 605
rect 1080 571 1173 577
rect 1080 537 1127 571
rect 1161 537 1173 571
rect 1714 559 1720 593
rect 1754 559 1760 593
rect 1714 547 1760 559
rect 1080 531 1173 537
rect 967 487 1013 499
rect 967 453 973 487
rect 1007 453 1013 487
rect 967 441 1013 453
rect 667 393 713 405
rect 667 359 673 393
rect 707 359 713 393
rect 667 347 713 359
rect 23 208 81 214
rect 23 174 35 208
rect 69 205 81 208
rect 676 205 704 347
rect 1080 311 1108 531
rect 1459 390 1517 396
rect 1459 356 1471 390
rect 1505 387 1517 390
rect 1723 387 1751 547
rect 1505 359 1751 387
rect 1505 356 1517 359
rect 1459 350 1517 356
rect 753 299 799 311
rect 753 265 759 299
rect 793 296 799 299
rect 1071 299 1117 311
rect 1071 296 1077 299
rect 793 268 1077 296
rect 793 265 799 268
rect 753 253 799 265
rect 1071 265 1077 268
rect 1111 265 1117 299
rect 1071 253 1117 265
rect 1649 289 1695 301
rect 1649 255 1655 289
rect 1689 255 1695 289
rect 1649 243 1695 255
rect 69 177 704 205
rect 1419 208 1477 214
rect 69 174 81 177
rect 23 168 81 174
rect 1419 174 1431 208
rect 1465 174 1477 208
rect 1419 168 1477 174
rect 23 117 81 123
rect 23 83 35 117
rect 69 107 81 117
rect 575 117 633 123
rect 575 107 587 117
rect 69 83 587 107
rect 621 83 633 117
rect 23 79 633 83
rect 23 77 81 79
rect 575 77 633 79
rect 851 117 909 123
rect 851 83 863 117
rect 897 107 909 117
rect 1434 107 1462 168
rect 897 83 1462 107
rect 851 79 1462 83
rect 851 77 909 79
rect 1658 48 1686 243
rect 0 17 2024 48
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
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2024 17
rect 0 -48 2024 -17
<< labels >>
rlabel locali 1317 153 1351 459 0 CLK
port 1 nsew clock input
rlabel locali 29 357 155 391 0 DE
port 3 nsew signal input
rlabel locali 189 357 339 391 0 D
port 2 nsew signal input
rlabel locali 121 629 247 663 0 SI
port 5 nsew signal input
rlabel locali 397 357 523 391 0 SE
port 4 nsew signal input
rlabel locali 1953 87 1959 717 0 Q
port 10 nsew signal output
rlabel metal1 0 -48 2024 48 0 VGND
port 6 nsew ground bidirectional
rlabel metal1 0 768 2024 864 0 VPWR
port 9 nsew power bidirectional
rlabel pwell 0 0 2024 20 0 VNB
port 7 nsew ground bidirectional
rlabel nwell 0 796 2024 816 0 VPB
port 8 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2024 816
string GENERATED_BY cells/grims12t_sedff_1/grims12t_sedff_1.tcl, Magic Tcl; generated file, edit the script
string LEFclass CORE
string LEFsite grims12t_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 392 1085 816 1085 548 1708 629 1085 731 1708 816 1085 629 1256 731 1412 629 1708 731 1708 392 2024 816
string MASKHINTS_NSDM 0 -38 2024 392
string MASKHINTS_PSDM 0 392 2024 854
<< end >>
