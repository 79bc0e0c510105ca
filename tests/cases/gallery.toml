# ------------------------------------------------------------------------------
# gallery.toml     PCell parameters drawn by the gallery
# ------------------------------------------------------------------------------

# Each entry is drawn once, with every terminal led to labelled metal, and the
# schematic is written from the same entry. An entry with a `miss` is a listed
# miss that stands in signoff/pending and is drawn in a cell of its own.

# ==============================================================================
# Single devices
# ==============================================================================

[[gallery]]
name = "mos"

[[gallery.entry]]
id      = "M1"
pcell   = "nfet"
about   = "least w and l, one finger, least gate reach"
w       = 0.42
l       = 0.15
gate    = "top"
reach   = 0.275

[[gallery.entry]]
id      = "M2"
pcell   = "nfet"
about   = "five fingers of 2 um, gates joined in li, 0.3 um reach"
refused = "li.3"
w       = 2.0
l       = 0.15
fingers = 5
gate    = "top"
reach   = 0.3
join    = "li"

[[gallery.entry]]
id      = "M3"
pcell   = "nfet"
about   = "greatest w, l and finger count, contacts below, gates joined in poly"
w       = 5.0
l       = 1.0
fingers = 8
gate    = "bottom"
reach   = 0.3
join    = "poly"

[[gallery.entry]]
id      = "M4"
pcell   = "nfet"
about   = "no gate contact"
w       = 1.0
l       = 0.5
fingers = 3
gate    = ""

[[gallery.entry]]
id      = "M5"
pcell   = "nfet"
about   = "one offset contact, gates joined in poly"
w       = 0.64
l       = 0.15
fingers = 2
gate    = "top"
reach   = 0.355
pads    = {0 = -0.10}
join    = "poly"

[[gallery.entry]]
id       = "M6"
pcell    = "nfet"
about    = "series stack of three, inner regions uncontacted"
w        = 0.64
l        = 0.15
fingers  = 3
gate     = "top"
reach    = 0.355
contacts = [true, false, false, true]

[[gallery.entry]]
id       = "M7"
pcell    = "nfet"
about    = "wide pitch, one contact, poly bar on the far side"
w        = 0.42
l        = 0.15
fingers  = 2
pitch    = 0.6
gate     = "top"
reach    = 0.3
pads     = {1 = 0.0}
join     = "poly"
bar_side = "far"

[[gallery.entry]]
id      = "M8"
pcell   = "nfet"
about   = "five fingers of 2 um, gates joined in li, least reach for li.3"
w       = 2.0
l       = 0.15
fingers = 5
gate    = "top"
reach   = 0.35
join    = "li"

[[gallery.entry]]
id      = "M9"
pcell   = "nfet"
about   = "greatest reach, contacts below"
w       = 0.64
l       = 0.25
fingers = 2
gate    = "bottom"
reach   = 1.0

[[gallery.entry]]
id      = "M10"
pcell   = "nfet"
about   = "two gate groups, each with a contact, one moved right"
w       = 0.64
l       = 0.15
fingers = 3
gate    = "top"
reach   = 0.355
pads    = {0 = 0.0, 2 = 0.10}
join    = "poly"
groups  = [[0, 1], [2]]

[[gallery.entry]]
id      = "M11"
pcell   = "nfet"
about   = "two unjoined contacts, the first moved 0.1 um toward the second"
miss    = "the poly pads lie 0.11 um apart against poly.2 (0.21 um); nfet draws unjoined contacts this near without a refusal"
w       = 0.64
l       = 0.15
fingers = 2
gate    = "top"
reach   = 0.355
pads    = {0 = 0.10, 1 = 0.0}

[[gallery.entry]]
id      = "P1"
pcell   = "pfet_hvt"
about   = "least w and l, one finger, least gate reach"
w       = 0.42
l       = 0.15
gate    = "bottom"
reach   = 0.32

[[gallery.entry]]
id      = "P2"
pcell   = "pfet_hvt"
about   = "four fingers of 2 um, contacts above, gates joined in li"
w       = 2.0
l       = 0.15
fingers = 4
gate    = "top"
reach   = 0.4
join    = "li"

[[gallery.entry]]
id      = "P3"
pcell   = "pfet_hvt"
about   = "greatest w, l and finger count, gates joined in poly"
w       = 5.0
l       = 1.0
fingers = 8
gate    = "bottom"
reach   = 0.35
join    = "poly"

[[gallery.entry]]
id      = "P4"
pcell   = "pfet_hvt"
about   = "no gate contact"
w       = 1.0
l       = 0.35
fingers = 2
gate    = ""

[[gallery.entry]]
id       = "P5"
pcell    = "pfet_hvt"
about    = "series pair, middle region uncontacted, licon.9 reach at 1 um"
refused  = "li.3"
w        = 1.0
l        = 0.15
fingers  = 2
gate     = "bottom"
reach    = 0.32
contacts = [true, false, true]

[[gallery.entry]]
id       = "P6"
pcell    = "pfet_hvt"
about    = "series pair, middle region uncontacted, least reach for li.3"
w        = 1.0
l        = 0.15
fingers  = 2
gate     = "bottom"
reach    = 0.325
contacts = [true, false, true]

[[gallery.entry]]
id      = "P7"
pcell   = "pfet_hvt"
about   = "greatest reach, contacts above"
w       = 0.64
l       = 0.25
fingers = 2
gate    = "top"
reach   = 1.0

[[gallery.entry]]
id       = "P8"
pcell    = "pfet_hvt"
about    = "wide pitch, outer contacts moved apart, poly bar on the far side"
w        = 1.0
l        = 0.15
fingers  = 3
pitch    = 0.7
gate     = "bottom"
reach    = 0.34
pads     = {0 = -0.10, 2 = 0.10}
join     = "poly"
bar_side = "far"

# ==============================================================================
# Banks
# ==============================================================================

[[gallery]]
name = "bank"

[[gallery.entry]]
id         = "B1"
pcell      = "nbank"
about      = "TLFF bank, half-weight device first, bars on the far side"
w          = 0.42
l          = 0.25
weights    = [1, 3, 4]
half       = true
half_first = true
gate       = "top"
reach      = 0.35
bar_side   = "far"

[[gallery.entry]]
id      = "B2"
pcell   = "nbank"
about   = "TLFF weights, half-weight device last"
w       = 0.42
l       = 0.25
weights = [1, 3, 4]
half    = true
gate    = "top"
reach   = 0.35

[[gallery.entry]]
id      = "B3"
pcell   = "nbank"
about   = "least bank, one unit, no half-weight device"
w       = 0.42
l       = 0.15
weights = [1]
gate    = "top"
reach   = 0.3

[[gallery.entry]]
id      = "B4"
pcell   = "nbank"
about   = "greatest bank, contacts below"
w       = 1.0
l       = 0.5
weights = [2, 4, 4]
half    = true
gate    = "bottom"
reach   = 0.3

[[gallery.entry]]
id      = "B5"
pcell   = "nbank"
about   = "contacts moved off the middle finger"
w       = 0.64
l       = 0.25
weights = [1, 3]
half    = true
gate    = "top"
reach   = 0.35
contact = [[0, 0.0], [4, 0.1], [8, 0.0]]

[[gallery.entry]]
id       = "B7"
pcell    = "nbank"
about    = "contacts below, bars on the far side, wide pitch"
w        = 0.64
l        = 0.15
weights  = [2, 1]
half     = true
gate     = "bottom"
reach    = 0.355
bar_side = "far"
pitch    = 0.7

[[gallery.entry]]
id      = "B6"
pcell   = "nbank"
about   = "no gate contacts"
w       = 0.42
l       = 0.25
weights = [1, 2]

# ==============================================================================
# Taps
# ==============================================================================

[[gallery]]
name = "tap"

[[gallery.entry]]
id     = "T1"
pcell  = "ptap"
about  = "least length at the least width"
length = 0.415

[[gallery.entry]]
id     = "T2"
pcell  = "ptap"
about  = "least length, wider"
length = 0.41
width  = 0.25

[[gallery.entry]]
id     = "T3"
pcell  = "ptap"
about  = "greatest length"
length = 4.0

[[gallery.entry]]
id     = "T4"
pcell  = "ntap"
about  = "least length at the least width"
length = 0.415

[[gallery.entry]]
id     = "T5"
pcell  = "ntap"
about  = "middle length, widest"
length = 2.0
width  = 0.5

[[gallery.entry]]
id     = "T6"
pcell  = "ntap"
about  = "greatest length"
length = 4.0

[[gallery.entry]]
id     = "T7"
pcell  = "ptap"
about  = "middle length, widest"
length = 2.0
width  = 0.5

[[gallery.entry]]
id     = "T8"
pcell  = "ntap"
about  = "least length, wider"
length = 0.41
width  = 0.25

# ==============================================================================
# Guard rings
# ==============================================================================

[[gallery]]
name = "ring"

[[gallery.entry]]
id    = "R1"
pcell = "guard_ring"
about = "least substrate ring"
inner = [0.0, 0.0, 0.7, 0.7]
kind  = "ptap"

[[gallery.entry]]
id    = "R2"
pcell = "guard_ring"
about = "large substrate ring, wide"
inner = [0.0, 0.0, 6.0, 3.0]
kind  = "ptap"
width = 0.5

[[gallery.entry]]
id    = "R3"
pcell = "guard_ring"
about = "least well ring"
inner = [0.0, 0.0, 0.7, 0.7]
kind  = "ntap"

[[gallery.entry]]
id    = "R4"
pcell = "guard_ring"
about = "well ring of the least width"
inner = [0.0, 0.0, 3.0, 2.0]
kind  = "ntap"
width = 0.25

[[gallery.entry]]
id    = "R11"
pcell = "guard_ring"
about = "substrate ring of the least width"
inner = [0.0, 0.0, 2.0, 1.0]
kind  = "ptap"
width = 0.25

[[gallery.entry]]
id    = "R12"
pcell = "guard_ring"
about = "large well ring, wide"
inner = [0.0, 0.0, 6.0, 3.0]
kind  = "ntap"
width = 0.5

[[gallery.entry]]
id    = "R9"
pcell = "guard_ring"
miss  = "the psdm hole of 0.35 um is under psdm.1 (0.38 um); guard_ring draws it without a refusal"
about = "substrate ring with an inner side under 0.38 um plus both implant enclosures"
inner = [0.0, 0.0, 0.6, 0.6]
kind  = "ptap"

[[gallery.entry]]
id    = "R10"
pcell = "guard_ring"
miss  = "the nsdm hole of 0.35 um is under nsdm.1 (0.38 um); guard_ring draws it without a refusal"
about = "well ring with an inner side under 0.38 um plus both implant enclosures"
inner = [0.0, 0.0, 0.6, 0.6]
kind  = "ntap"

[[gallery.entry]]
id      = "R5"
pcell   = "nfet"
about   = "substrate ring around a five-finger nfet, 0.3 um reach"
refused = "li.3"
w       = 2.0
l       = 0.15
fingers = 5
gate    = "top"
reach   = 0.3
join    = "li"
ring    = {width = 0.29}

[[gallery.entry]]
id      = "R7"
pcell   = "nfet"
about   = "substrate ring around a five-finger nfet"
w       = 2.0
l       = 0.15
fingers = 5
gate    = "top"
reach   = 0.35
join    = "li"
ring    = {width = 0.29}

[[gallery.entry]]
id      = "R6"
pcell   = "pfet_hvt"
about   = "well ring around a pfet_01v8_hvt pair, licon.9 reach at 1 um"
refused = "li.3"
copies  = 2
w       = 1.0
l       = 0.15
fingers = 2
gate    = "bottom"
reach   = 0.32
ring    = {width = 0.29}

[[gallery.entry]]
id      = "R8"
pcell   = "pfet_hvt"
about   = "well ring around a pfet_01v8_hvt pair"
copies  = 2
w       = 1.0
l       = 0.15
fingers = 2
gate    = "bottom"
reach   = 0.325
ring    = {width = 0.29}

# ==============================================================================
# Via stacks
# ==============================================================================

[[gallery]]
name = "via"

[[gallery.entry]]
id    = "V1"
pcell = "via_stack"
about = "li to met1, one cut"

[[gallery.entry]]
id      = "V2"
pcell   = "via_stack"
about   = "li to met1, largest array"
rows    = 4
columns = 3

[[gallery.entry]]
id      = "V3"
pcell   = "via_stack"
about   = "li to met1, one row along x"
columns = 2
along_x = true

[[gallery.entry]]
id    = "V4"
pcell = "via_stack"
about = "li to met2, one cut"
top   = "met2"

[[gallery.entry]]
id      = "V5"
pcell   = "via_stack"
about   = "li to met2, largest array, along x"
top     = "met2"
rows    = 3
columns = 4
along_x = true

[[gallery.entry]]
id     = "V6"
pcell  = "via_stack"
about  = "met1 to met2, one cut"
top    = "met2"
bottom = "met1"

[[gallery.entry]]
id      = "V7"
pcell   = "via_stack"
about   = "met1 to met2, two by two, along x"
top     = "met2"
bottom  = "met1"
rows    = 2
columns = 2
along_x = true

[[gallery.entry]]
id      = "V10"
pcell   = "via_stack"
about   = "li to met2, one column of three, along x"
top     = "met2"
rows    = 3
along_x = true

[[gallery.entry]]
id      = "V8"
pcell   = "nfet"
about   = "three-cut stacks to met2 on the drains, 0.3 um reach"
refused = "li.3"
w       = 2.0
l       = 0.15
fingers = 3
gate    = "top"
reach   = 0.3
drain   = {top = "met2", rows = 3}

[[gallery.entry]]
id      = "V9"
pcell   = "nfet"
about   = "three-cut stacks to met2 on the drains of a three-finger nfet"
w       = 2.0
l       = 0.15
fingers = 3
gate    = "top"
reach   = 0.335
drain   = {top = "met2", rows = 3}
