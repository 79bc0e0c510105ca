# ------------------------------------------------------------------------------
# cells/__init__.py    cell generators of the egret library
# ------------------------------------------------------------------------------

from egret.cells import cfglat, inv, tap, tlff

GENERATORS = {
    "egret__cfglat_1": cfglat.cfglat_1,
    "egret__inv_1": inv.inv_1,
    "egret__tap_1": tap.tap_1,
    "egret__tlff_1": tlff.tlff_1,
}
