#!/bin/bash
# Sizes of dm_comparator on its extracted layout, outside CI. It rewrites the sizes and the
# layout, so run it in a scratch copy of the project, from the copy's root:
#   studies/dm_extracted_tries/try.sh TAG dm_n2_w=1.68 dm_plc_l=1.5
set -e
tag=$1; shift
sizes=sizing/column_adc.sizes.toml
test -f $sizes.orig || cp $sizes $sizes.orig
cp $sizes.orig $sizes
for kv in "$@"; do
  key=${kv%%=*}; value=${kv#*=}
  grep -q "^$key = " $sizes || { echo "no size $key"; exit 1; }
  sed -i "s/^$key = [0-9.]*/$key = $value/" $sizes
done
PY=${PY:-python3}
PYTHONPATH=src $PY -m sizer.cli netlists > /dev/null
make layout > /dev/null
signoff extract signoff/column_adc.toml dm_comparator > /dev/null
mkdir -p build/tries/$tag
cp build/extracted/dm_comparator.spice build/tries/$tag/
PYTHONPATH=src $PY studies/dm_extracted_tries/try_run.py $tag
