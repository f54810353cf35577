# Writes every rule's category with no item in it
source($input, $topcell)
report("empty", $report)
%w[Ant.a Ant.b_Metal1 Ant.c Ant.d_Via1 Ant.e_Metal1 Ant.f_Via1 Ant.g Ant.h Ant.i].each do |name|
  polygons(255, 0).output(name, "nothing")
end
