# Types out cells/array.spice: sixteen bitcells on one bit-line pair, CL and REF
ROWS = 16

lines = ["* array: sixteen bitcells on one compute line, REF beside it (typed out by cells/array.py)",
         ".subckt array " + " ".join(f"wl{row}" for row in range(ROWS)),
         "+ " + " ".join(f"a{row}" for row in range(ROWS)),
         "+ bl blb cl ref vddc vss"]
lines += [f"xcell{row} wl{row} bl blb a{row} cl ref vddc vss bitcell" for row in range(ROWS)]
lines.append(".ends array")

with open("cells/array.spice", "w") as out:
    out.write("\n".join(lines) + "\n")
