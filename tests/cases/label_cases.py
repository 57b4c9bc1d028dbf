# Writes small layouts for the port-label tests: run under klayout -zz with -rd out=FOLDER.
import pya

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SENP", "SENN", "VCMO", "IBIAS"]


def write(name, labels, tops=1):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota")
    metal2 = layout.layer(10, 0)
    text2 = layout.layer(10, 25)
    for i, (port, on_metal) in enumerate(labels):
        x = i * 2000
        top.shapes(metal2).insert(pya.Box(x, 0, x + 1000, 1000))
        y = 500 if on_metal else 5000
        top.shapes(text2).insert(pya.Text(port, pya.Trans(x + 500, y)))
    for extra in range(tops - 1):
        layout.create_cell(f"stray{extra}")
    layout.write(f"{out}/{name}.gds")  # noqa: F821, set by -rd out=...


write("good", [(p, True) for p in PORTS])
write("missing", [(p, True) for p in PORTS if p != "INP"])
write("twice", [(p, True) for p in PORTS] + [("VSS", True)])
write("off_metal", [(p, p != "OUTN") for p in PORTS])
write("internal_label", [(p, True) for p in PORTS] + [("TAIL", True)])
write("two_tops", [(p, True) for p in PORTS], tops=2)
