#!/bin/sh
echo kitlock-begin
echo kitlock-end
exec yes "Warning: singular matrix"
