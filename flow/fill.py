# =============================================================================
#  fill.py                      kit density fill of the routed GDS
# =============================================================================
# KLayout runs this with the GDS loaded, and macros and output given by -rd:
#   klayout -b -r flow/fill.py -rd macros="A.lym B.lym" -rd output=OUT.gds IN.gds
# A macro that fails stops KLayout with a non-zero exit before anything is
# written.
import pya

for macro in macros.split():  # noqa: F821
    pya.Macro(macro).run()

pya.CellView.active().layout().write(output)  # noqa: F821
