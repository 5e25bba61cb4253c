* layer capacitances in the form ext2spice writes them, with round values for the parser's test
* (not an extraction): nets named after Magic types, both node orders, two units and a repeated pair

C0 metal3 metal2 10f
C1 metal2 metal3 500a
C2 sub metal3 2f **FLOATING
C3 metal2 sub 0.004p
C4 metal3 metal2 1.5f
