#!/bin/sh
# answers a deck from the folder of the same name under CHAR_ANSWERS
answers="${CHAR_ANSWERS:?}/${2%.sp}"
cat "$answers/stdout" || exit 1
if [ -f "$answers/stderr" ]; then
    cat "$answers/stderr" >&2
fi
for nodes in "$answers"/*.nodes; do
    if [ -f "$nodes" ]; then
        cp "$nodes" .
    fi
done
echo "ngspice-45 done"
