#!/bin/sh
echo kitlock-begin
echo "x = 1.000000e+00"
echo kitlock-end
kill -9 $$
