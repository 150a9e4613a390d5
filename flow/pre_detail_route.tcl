# Antenna diodes before detailed routing
# Read by the flow before detailed routing (PRE_DETAIL_ROUTE_TCL). Diodes placed on the global routes with a 30 %
# margin leave the detailed routes fewer antenna violations to repair afterwards, each repair being a further pass
# of the detailed router over the whole top.
repair_antennas -ratio_margin 30 -iterations 3
check_placement -verbose
