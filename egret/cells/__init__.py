# ------------------------------------------------------------------------------
# cells/__init__.py    cell generators of the egret library
# ------------------------------------------------------------------------------

from egret.cells import buf, cfglat, fill, inv, lutmux, tap, tie, tlff

GENERATORS = {
    "egret__cfglat_1": cfglat.cfglat_1,
    "egret__inv_1": inv.inv_1,
    "egret__tap_1": tap.tap_1,
    "egret__tlff_1": tlff.tlff_1,
    "egret__buf_1": buf.buf_1,
    "egret__tie_1": tie.tie_1,
    "egret__lutmux4_1": lutmux.lutmux4_1,
    "egret__fill_1": fill.fill_1,
    "egret__fill_2": fill.fill_2,
    "egret__fill_4": fill.fill_4,
    "egret__fill_8": fill.fill_8,
}
