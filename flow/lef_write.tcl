# run by magic in batch: writes the raw LEF that flow/lef.tcl finishes
set cell $env(CELL)
set out $env(OUT)

cd [file dirname $env(MAG)]
load $cell -dereference
select top cell
lef write $out -nomaster
quit -noprompt
