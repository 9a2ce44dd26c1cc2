#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
binaries="$root/target/release"
[ -x "$binaries/yelmatch" ] || { echo "readme: $binaries/yelmatch is missing: run make first"; exit 1; }
command -v git >/dev/null || { echo "readme: git is not installed"; exit 1; }

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
clone="$scratch/clone"
git clone -q "$root" "$clone"

# DEVICE CACHE
# A cold size takes minutes, so the clone starts from the tree's own table of operating points.
if [ -d "$root/build/devices" ]; then
  mkdir -p "$clone/build"
  cp -a "$root/build/devices" "$clone/build/devices"
else
  echo "readme: the tree has no build/devices, so size runs cold"
fi
# a file rewritten with the same bytes is found by its time, one second past the marker
marker="$scratch/marker"
touch "$marker"
sleep 1

# COMMANDS OF THE README
# Every indented line of README.md is a command. The clone has no target/, so the tree's binary
# stands for the README's export of PATH. The make lines are not run here, because make test
# is the run that calls this script and make builds the GDS with KLayout.
ran=0
number=0
while IFS= read -r line; do
  number=$((number + 1))
  case "$line" in
    "    "*) ;;
    *) continue ;;
  esac
  command=$(printf '%s' "${line%%#*}" | sed 's/^ *//; s/ *$//')
  case "$command" in
    "") ;;
    "yelmatch "*)
      echo "readme: line $number: $command"
      (cd "$clone" && export PATH="$binaries:$PATH" && eval "$command") > "$scratch/log" 2>&1 || {
        tail -20 "$scratch/log"
        echo "readme: FAILED: line $number: $command"
        exit 1
      }
      ran=$((ran + 1))
      ;;
    'export PATH=$PWD/target/release:$PATH')
      echo "readme: line $number: the tree's $binaries stands for it"
      ;;
    make|"make "*)
      echo "readme: line $number: not run here: $command"
      ;;
    *)
      echo "readme: FAILED: line $number is no command that this test knows: $command"
      exit 1
      ;;
  esac
done < "$clone/README.md"
[ "$ran" -gt 0 ] || { echo "readme: FAILED: README.md gives no yelmatch command"; exit 1; }

# COMMITTED FILES
changed=$(git -C "$clone" status --porcelain)
touched=$(cd "$clone" && find . -path ./.git -prune -o -path ./build -prune -o -type f -newer "$marker" -print)
if [ -n "$changed" ] || [ -n "$touched" ]; then
  echo "readme: FAILED: the README's commands wrote committed files:"
  printf '%s\n' "$changed" "$touched" | sed '/^$/d'
  exit 1
fi
echo "readme: $ran commands of README.md ran in a clone of HEAD and left every committed file alone"
