#!/usr/bin/env bash
# Copy the repository's sources (tracked files and new ones git does not ignore, as they are in
# the working tree; no build/) into DEST, as a fresh clone would have them.
#   tests/cases/tree_copy.sh DEST
set -eu
cd "$(dirname "$0")/../.."
dest=$1
rm -rf "$dest"; mkdir -p "$dest"
git ls-files -co --exclude-standard -z | xargs -0 -I{} sh -c '[ -e "{}" ] && echo "{}"' | tar -cf - -T - | tar -xf - -C "$dest"
