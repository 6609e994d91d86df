# ============================================================================
# xschemrc    kit set-up plus the project's own symbols
# ============================================================================
# Run from the project's root: info script is empty under --rcfile.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[pwd]/xschem
