# Substrate tie ground check
import os
import sys

import pya

SOURCE = os.environ.get("LAYOUT_DIR", "build/layout")
CELLS = ["comla_drv", "comla_out"]
GROUND = "gnd"

DRAWN = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0), "Vmim": (129, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = [("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4"),
        ("Via4", "Metal4", "Metal5"), ("TopVia2", "TopMetal1", "TopMetal2")]
LABEL_PURPOSES = (2, 25)  # pin and text


def connectivity(layout, top):
    """Nets over the contacts, cuts and metals alone, with every metal's labels attached."""
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in DRAWN.items()}

    # Keep TopVia1 inside MIM apart, since the kit counts it as a plate via, as it does Vmim
    plate_vias = (layers["Vmim"] + layers["TopVia1"]) & layers["MIM"]
    top_vias = layers["TopVia1"] - layers["MIM"]
    l2n.register(plate_vias, "plate_vias")
    l2n.register(top_vias, "top_vias")

    for metal in METALS:
        l2n.connect(layers[metal])
    l2n.connect(layers["Cont"])
    l2n.connect(layers["MIM"])
    l2n.connect(layers["Cont"], layers["Metal1"])
    for cut, below, above in CUTS:
        l2n.connect(layers[cut])
        l2n.connect(layers[below], layers[cut])
        l2n.connect(layers[cut], layers[above])
    l2n.connect(top_vias)
    l2n.connect(layers["Metal5"], top_vias)
    l2n.connect(top_vias, layers["TopMetal1"])
    l2n.connect(plate_vias)
    l2n.connect(layers["MIM"], plate_vias)
    l2n.connect(plate_vias, layers["TopMetal1"])

    # Attach the labels of every metal
    labels = []
    for metal in METALS:
        number, _ = DRAWN[metal]
        for purpose in LABEL_PURPOSES:
            texts = l2n.make_text_layer(layout.layer(number, purpose), f"{metal}.{purpose}")
            l2n.connect(layers[metal], texts)
            labels.append((metal, texts))
    l2n.extract_netlist()
    return l2n, layers, labels


def ground_nets(l2n, layers, labels):
    """Cluster ids of the nets that carry a gnd label."""
    found = set()
    for metal, texts in labels:
        for text in texts.each():
            if text.string == GROUND:
                net = l2n.probe_net(layers[metal], text.position())
                if net is not None:
                    found.add(net.cluster_id)
    return found


def tie_contacts(layers):
    """Contacts on p+ Activ in the substrate, as the kit's ptap1 draws them."""
    substrate_active = (layers["Activ"] & layers["pSD"]) - layers["NWell"] - layers["GatPoly"]
    return (layers["Cont"] & substrate_active).merged()


def check(name):
    path = os.path.join(SOURCE, f"{name}.gds")
    if not os.path.isfile(path):
        print(f"{name}: missing {path}")
        return False

    # Flatten, so that every probe lands on a net of the top cell
    layout = pya.Layout()
    layout.read(path)
    top = layout.cell(name)
    if top is None:
        print(f"{name}: {path} holds no cell {name}")
        return False
    top.flatten(-1, True)
    l2n, layers, labels = connectivity(layout, top)
    dbu = layout.dbu

    ground = ground_nets(l2n, layers, labels)
    if not ground:
        print(f"{name}: no {GROUND} label on any metal")
        return False

    # Collect the net of every tie contact, once per net
    tied = {}
    for contact in tie_contacts(layers).each():
        centre = contact.bbox().center()
        net = l2n.probe_net(layers["Cont"], centre)
        if net is None:
            print(f"{name}: no net under the tie contact at ({centre.x * dbu:.2f}, {centre.y * dbu:.2f})")
            return False
        tied.setdefault(net.cluster_id, (net, centre))

    if not tied:
        print(f"{name}: no substrate tie found")
        return False

    floating = [(net, centre) for cluster, (net, centre) in tied.items() if cluster not in ground]
    print(f"{name}: {len(tied)} tied nets, {len(tied) - len(floating)} reach {GROUND} by metal")
    for net, centre in sorted(floating, key=lambda item: (item[1].x, item[1].y)):
        label = f" ({net.name})" if net.name else ""
        print(f"{name}: net at ({centre.x * dbu:.2f}, {centre.y * dbu:.2f}){label} reaches {GROUND} only through the substrate")
    return not floating


def main():
    print(f"ground check: cells in {SOURCE}")
    passed = [check(name) for name in CELLS]
    if all(passed):
        print("ground check: pass")
        return 0
    print("ground check: FAIL")
    return 1


sys.exit(main())
