# Writes a well-formed report that holds Ant.a alone
source($input, $topcell)
report("Ant.a only", $report)
polygons(1, 0).output("Ant.a", "GatPoly over field oxide only")
