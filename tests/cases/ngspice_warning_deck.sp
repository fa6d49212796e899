Deck whose operating point warns on standard error between echoed lines
v1 a 0 dc 1
r1 a b 1k
c1 b x 1n
c2 x 0 1n
.control
let k = 0
while k lt 200
  op
  echo "row $&k 1.5"
  let k = k + 1
end
.endc
.end
