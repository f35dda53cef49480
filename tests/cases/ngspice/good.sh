#!/bin/sh
# prints the deck's "* figure" lines as figures and writes its "* table" files
if [ "$1" != "-b" ] || [ "$2" != "deck.sp" ] || [ ! -f .spiceinit ]; then
    echo "Error: run as $* in $(pwd)"
    exit 2
fi
if [ "$SPICE_USERINIT_DIR" != "$(pwd)" ]; then
    echo "Error: SPICE_USERINIT_DIR is $SPICE_USERINIT_DIR"
    exit 2
fi

echo "Note: No compatibility mode selected!"
echo "Circuit: $(head -n 1 deck.sp)"
pause=$(sed -n 's/^\* pause //p' deck.sp)
[ -n "$pause" ] && sleep "$pause"

echo kitlock-begin
sed -n 's/^\* figure //p' deck.sp
echo kitlock-end

for table in $(sed -n 's/^\* table //p' deck.sp); do
    printf ' time            v(out)          \n 0.00000000e+00  0.00000000e+00 \n 1.00000000e-09  9.00000000e-01 \n' > "$table"
done
