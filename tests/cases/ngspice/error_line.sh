#!/bin/sh
echo "Error: unknown subckt: x1 a b dcell" >&2
echo kitlock-begin
echo "x = 1.000000e+00"
echo kitlock-end
