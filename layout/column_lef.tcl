# Magic: the column's LEF from its GDS
gds readonly true
gds read build/gds/column.gds
load column
select top cell
port makeall
lef write build/lef/column.lef -hide
quit -noprompt
