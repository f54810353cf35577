# Writes a report that is no XML
File.write($report, "Ant.b_Metal1 1 violation\n<items>\n")
