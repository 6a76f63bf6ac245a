# Sourced by the command testbenches.

# Write one ngspice run folder: signoff's models and cells, then any extra lines, ahead of the
# deck body, and a .spiceinit that finds the project's includes from the folder.
prepare_run() {
  local folder=$1 deck=$2
  shift 2
  rm -rf "$folder"
  mkdir -p "$folder"
  cat > "$folder/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( \$sourcepath '$(pwd)' )
INIT
  {
    sed -n 1p "$deck"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    local line
    for line in "$@"; do
      echo "$line"
    done
    sed 1d "$deck"
  } > "$folder/run.sp"
}
