#!/usr/bin/env bash
# readme_parity.sh README: the cells the README claims match the kit cell for cell (its sentence
# "... the parity cells `inv_1 ...`"); make check proves parity for exactly these cells.
tr '\n' ' ' < "$1" | grep -o 'parity cells `[^`]*`' | sed 's/.*`\(.*\)`/\1/'
