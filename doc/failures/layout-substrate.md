# Two grounds on one substrate in the drawn column

squef_core has two grounds. The cells' program and read NMOS have their sources and bodies on VSSB,
the array ground that carries the 20 mA program current, while the flip-flop, the VREF string and the
rppd bodies are on VSS. The array joins the two through its ground rail outside squef_core.

Every NMOS needs a substrate tie nearby, and both grounds' ties reach the one p-substrate. The layout
drawn without any marker fails LVS with "the ports VSS and VSSB are shorted (that net is the
substrate's)", because Magic's extraction takes the substrate as one net. Leaving the cells without
ties would not help, since their bodies would then take the name of the VSS ties while the schematic
puts them on VSSB.

The cells' area is covered by the kit's separate-substrate markers (DigiBnd, 16/0, which Magic reads,
and DigiSub, 60/0, which the kit's KLayout decks read). Inside that area the substrate is its own net,
tied to VSSB by the tie under each cell, and outside it the substrate is VSS. You should keep every
VSS tie and every device with a VSS body out of the marked area, and every VSSB tie inside it. Note
that the marker only names the substrate for extraction. In silicon the two grounds still meet
through the substrate, in parallel with the array's ground rail, which is what the schematic assumes.
