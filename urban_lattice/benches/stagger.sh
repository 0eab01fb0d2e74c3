#!/bin/bash
# Stagger study: the disabled start for each stagger d at five of the CI corners, on each d's extracted array
set -u
MAIN=$(pwd)
WORK=${STAGGER_WORK:-/tmp/urban_lattice_stagger}
PY=$MAIN/.venv/bin/python
mkdir -p $WORK && cd $WORK
# Build each other stagger's netlists, layout and sign-off netlist in a copy of the sources
for d in 2 3 4; do
  if [ ! -f d$d/build/pex/ccro.spice ]; then
    rm -rf d$d; mkdir d$d
    (cd $MAIN && git ls-files -z | xargs -0 -I{} cp --parents {} $WORK/d$d/)
    sed -i "s/    stagger: int = 1/    stagger: int = $d/" d$d/urban_lattice/design.py
    grep -q "stagger: int = $d" d$d/urban_lattice/design.py || { echo "sed failed for $d"; exit 1; }
    (cd d$d && PYTHONPATH=$PWD make PY=$PY VENV=$MAIN/.venv netlists layout pex > build.log 2>&1) || { echo "build failed d$d"; exit 1; }
  fi
  mkdir -p nets$d; cp d$d/build/pex/ccro.spice d$d/build/pex/ccro_ref.spice d$d/build/netlists/ccro_inv_main.spice nets$d/
  echo "built d$d"
done
mkdir -p nets1; cp $MAIN/build/pex/ccro.spice $MAIN/build/pex/ccro_ref.spice $MAIN/build/netlists/ccro_inv_main.spice nets1/
run() { # d corner temp vdd stable
  local d=$1 c=$2 t=$3 v=$4 s=$5 root=$WORK
  local src=$root/d$d; [ $d = 1 ] && src=$MAIN
  (cd $src && PYTHONPATH=$src $PY -m urban_lattice.benches.startup run --corner $c --temp $t --vdd $v \
     --netlists $root/nets$d --folder $root/runs/d${d}_${c}_${t}_${v} --only disabled --stable $s \
     > $root/runs/d${d}_${c}_${t}_${v}.log 2>&1)
  echo "done d$d $c $t $v"
}
# Run the disabled start, three corners at a time, with the stable modes of the signed-off
# d = 1 array at each corner
mkdir -p runs
for d in 1 2 3 4; do
  run $d tt 27 1.8 3,4,5 &
  run $d ss 125 1.62 3,4,5 &
  run $d ff -40 1.98 3,4,5 &
  wait
  run $d sf -40 1.62 2,3,4,5 &
  run $d sf 125 1.98 3,4,5 &
  wait
done
cd $MAIN
$PY -m urban_lattice.benches.startup table $WORK/runs/d*_*/ --runs "make stagger (urban_lattice/benches/stagger.sh in $WORK)" --out doc/runs/stagger_study.txt
echo "stagger: wrote doc/runs/stagger_study.txt"
