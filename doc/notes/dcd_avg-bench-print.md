# dcd_avg bench: selector means printed as a list

At the crossed corners the `dcd_avg` bench failed at all four, although the cell worked. It printed
its four selector means as one quoted list, which no reader takes as a number. Printing the
four values on lines of their own, from variables set while their vectors exist, made the bench
work at all four crossed corners (stress 0.78 to 0.86, schematic).
