npn include: the cell comes from an included file
.include cell.sp
xdut vcc out 0 cell
.end
