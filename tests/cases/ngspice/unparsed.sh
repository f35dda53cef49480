#!/bin/sh
echo kitlock-begin
echo "x = 1.000000e+00"
echo "Index   v(out)"
echo kitlock-end
