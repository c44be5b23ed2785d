# Pre-driver trim gate edges

With the trim gates driven straight from d, the 1-fin stacks of branches 2 and 1 were left at minimum size. In the one-slice check (a diagnostic deck of one slice, not committed, tt, schematic) gp2 fell in 18.5 ps, gn2 rose in 20.3 ps and gn1 rose in 14.3 ps, although the base and branch 3 gates were under 12.5 ps. These edges were not measured in the first check, which only looked at branches 4, 3 and 0.

Widening only the slow stacks to 2 fins brought every edge under 12.6 ps, but gn2 then fell 3.3 ps after gp2, gp2 rose 6.6 ps after gn2 and gp1 rose 3.1 ps after gn1, so the legs of those branches overlapped. The devices on d that turn a branch off were widened to match (gn2 n side 2 fins, gp2 and gp1 p sides 2 fins), and the static stack partner of gp1 was widened instead of its d device, which speeds the stack without loading d. Every trim gate now turns off before the other leg turns on, and the edges are 4.5 ps to 12.7 ps at tt. The driver bench edge improved from 8.5 ps to 7.8 ps at tt.
