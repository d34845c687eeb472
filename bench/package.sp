* package pin of one supply, with the board's bypass beyond it
.subckt package board pin
cbypass board 0 100n
rpin board bond 0.1
lpin bond pin 1n
.ends package
