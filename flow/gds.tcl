# run by magic in batch: writes one cell's GDS
set cell $env(CELL)
set out $env(OUT)

gds readonly false
cd [file dirname $env(MAG)]
load $cell -dereference
select top cell
gds write $out
quit -noprompt
