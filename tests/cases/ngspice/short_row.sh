#!/bin/sh
echo kitlock-begin
echo "x = 1.000000e+00"
echo kitlock-end
printf ' time            v(out)          \n 0.00000000e+00  0.00000000e+00 \n 1.00000000e-09 \n' > tran.txt
