# Deliberate test bug: a fault of the kit's taps rule, not a part of the product.
# It removes tap instances from a placed block's DEF (build/block/placed.def unless other files are given), so that
# some diffusion is left far from a tap of its own well.
import re
import sys

# The left tap of row 2. In the routed block, with it gone, the nearest n-tap of the nwell shared by rows 2 and 3
# is TAP_TAPCELL_ROW_3_4 at x = 30.24 um, about 22 um from the left end of u_pair1's p-type diffusion. Before
# fill, the nwell of u_pair1 then holds no n-tap at all.
TAPS = ("TAP_TAPCELL_ROW_2_3",)


def remove_taps(path, names):
    with open(path) as stream:
        text = stream.read()
    for name in names:
        component = re.compile(rf"^[ \t]*- {re.escape(name)} [^;]*;[ \t]*\n", re.M)
        if len(component.findall(text)) != 1:
            sys.exit(f"{path}: no single component {name}")
        text = component.sub("", text)
        # its pins in the nets
        text = re.sub(rf" ?\( {re.escape(name)} \S+ \)", "", text)
    count = re.search(r"^COMPONENTS (\d+) ;", text, re.M)
    if count is None:
        sys.exit(f"{path}: no COMPONENTS section")
    text = text[:count.start(1)] + str(int(count.group(1)) - len(names)) + text[count.end(1):]
    with open(path, "w") as stream:
        stream.write(text)
    print(f"removed {', '.join(names)} from {path}")


if __name__ == "__main__":
    for path in sys.argv[1:] or ["build/block/placed.def"]:
        remove_taps(path, TAPS)
