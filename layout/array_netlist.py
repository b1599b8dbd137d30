"""Types out the slice array's LVS netlist: fifteen slices on one ladder and
the end segment, in the order that layout/array.tcl tiles them.

Usage: python3 layout/array_netlist.py > build/layout/slice_array_lvs.spice
(after the slice's own LVS netlist, which defines slice and segment)
"""

SLICES = range(1, 16)


def main():
    ports = " ".join([f"t{k}" for k in SLICES] + [f"tb{k}" for k in SLICES])
    print(f".subckt slice_array vin refn refp clk clkb {ports} VDD VSS")
    for k in SLICES:
        below = "refn" if k == 1 else f"tap{k - 1}"
        print(f"xslice{k} vin {below} tap{k} clk clkb t{k} tb{k} VDD VSS slice")
    print("xend tap15 refp VSS segment")
    print(".ends")


if __name__ == "__main__":
    main()
