* deck with an unbalanced expression
.param vstep=0.1
xbad in 0 leaf w={1 * 2
.tran 1n 10n
.end
