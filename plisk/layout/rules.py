"""Layout rules and contact counts"""

import math

# Kit design rules in nm, named as in the SG13G2 layout rules and the kit's KLayout deck (sg13g2_tech_default.json)
RULES = {
    "Act.b": 210,     # Activ space
    "Act.c": 230,     # Activ extension past a gate (drain or source)
    "Gat.a": 130,     # GatPoly width
    "Gat.b": 180,     # GatPoly space
    "Gat.c": 180,     # GatPoly endcap over Activ
    "Gat.d": 70,      # GatPoly space to Activ
    "Cnt.a": 160,     # Cont width, min and max
    "Cnt.b": 180,     # Cont space
    "Cnt.c": 70,      # Activ enclosure of Cont
    "Cnt.d": 70,      # GatPoly enclosure of Cont
    "Cnt.e": 140,     # Cont on GatPoly space to Activ
    "Cnt.f": 110,     # Cont on Activ space to GatPoly
    "M1.a": 160,      # Metal1 width
    "M1.b": 180,      # Metal1 space
    "M1.c1": 50,      # Metal1 endcap enclosure of Cont
    "M1.d": 90000,    # Metal1 area, nm2
    "NW.a": 620,      # NWell width
    "NW.c": 310,      # NWell enclosure of P+ Activ
    "NW.d": 310,      # NWell space to N+ Activ
    "NW.e": 240,      # NWell enclosure of N+ Activ (the NWell tie)
    "pSD.a": 310,     # pSD width
    "pSD.b": 310,     # pSD space
    "pSD.c": 180,     # pSD enclosure of P+ Activ in NWell
    "pSD.i": 300,     # pSD enclosure of PFET gate
    "pSD.j": 300,     # pSD space to NFET gate
    "V1.a": 190,      # Via1 width, min and max
    "V1.b": 220,      # Via1 space
    "V1.c": 10,       # Metal1 enclosure of Via1
    "V1.c1": 50,      # Metal1 endcap enclosure of Via1
    "M2.a": 200,      # Metal2 width
    "M2.b": 210,      # Metal2 space
    "M2.c": 5,        # Metal2 enclosure of Via1
    "M2.c1": 50,      # Metal2 endcap enclosure of Via1
    "Rppd.b": 180,    # pSD enclosure of rppd GatPoly
    "Rppd.c": 200,    # SalBlock space to Cont, min and max
    "Sal.c": 200,     # SalBlock extension over GatPoly
    "Sal.d": 200,     # SalBlock space to unrelated Activ
}

CONT = RULES["Cnt.a"]
CONT_PITCH = RULES["Cnt.a"] + RULES["Cnt.b"]


def fit(span):
    """Contacts in one row that fit inside span nm."""
    if span < CONT:
        return 0
    return (span + RULES["Cnt.b"]) // CONT_PITCH


def diffusion_contacts(width):
    """Contacts on one source or drain column of a finger width nm wide (Cnt.a, Cnt.b, Cnt.c)."""
    return fit(width - 2 * RULES["Cnt.c"])


def finger_pitch(length):
    """Gate pitch of a finger row: a contact column between two gates (Cnt.a, Cnt.f)."""
    return length + 2 * RULES["Cnt.f"] + CONT


def gate_contacts(length):
    """Contacts on the poly bridge that joins the two gates of a unit.

    The bridge reaches from the outer edge of one gate to that of the other (Cnt.d), and its Metal1 must keep
    M1.b from the source columns that rise beside the unit, one pitch away on each side.
    """
    pitch = finger_pitch(length)
    poly = pitch + length - 2 * RULES["Cnt.d"]
    metal = 2 * (pitch - CONT // 2 - RULES["M1.b"])
    return fit(min(poly, metal))


def gate_contacts_per_finger(length):
    return gate_contacts(length) / 2


def fingers(device, most, least=0, band="NMOS"):
    """Finger count and width of a device, exactly as the schematic gives them.

    The count must be even, so that every finger pair shares a drain. The width is put on the 5 nm grid and must
    lie between least and most nm; nothing is re-split, so a device that does not fit stops the build.
    """
    count = device.ng
    exact = device.w / count
    finger = round(exact / 5) * 5
    if finger > most:
        fits = math.ceil(device.w / most)
        fits += fits % 2
        raise ValueError(f"{device.name}: fingers of {exact / 1000:.3f} um (w = {device.w / 1000:g} um, ng = {count}) "
                         f"do not fit the {band} band, whose largest finger is {most / 1000:.3f} um; "
                         f"ng = {fits} would fit")
    if finger < least:
        raise ValueError(f"{device.name}: fingers of {exact / 1000:.3f} um (w = {device.w / 1000:g} um, ng = {count}) "
                         f"are narrower than the {least / 1000:.3f} um that its routing needs")
    if count % 2:
        raise ValueError(f"{device.name}: ng = {count} is odd, and fingers are drawn in pairs that share a drain")
    return count, finger


def ceil_to(value, grid):
    return math.ceil(value / grid) * grid
