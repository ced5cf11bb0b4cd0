# Primitive sweep
set sweep {
    {pair -type p -w 1 -l 0.5 -units 2 -pattern abba -dummies 1 -ring ptap}
    {pair -type p -w 1 -l 0.5 -units 2 -pattern cross -dummies 1 -ring ntap}
    {pair -type p -w 1 -l 0.5 -units 4 -pattern abba -dummies 1 -ring ntap}
    {pair -type p -w 10 -l 4 -units 4 -pattern cross -dummies 2 -ring ntap}
    {pair -type p -w 10 -l 0.5 -units 2 -pattern abba -dummies 2 -ring none}
    {pair -type p -w 10 -l 4 -units 2 -pattern cross -dummies 1 -ring ptap}
    {pair -type n -w 1 -l 0.5 -units 2 -pattern abba -dummies 1 -ring ptap}
    {pair -type n -w 10 -l 0.5 -units 4 -pattern abba -dummies 1 -ring ntap}
    {pair -type n -w 1 -l 4 -units 2 -pattern cross -dummies 1 -ring none}
    {pair -type n -w 10 -l 4 -units 2 -pattern abba -dummies 2 -ring ptap}
    {pair -type n -w 1 -l 0.5 -units 2 -pattern cross -dummies 2 -ring ptap -dnwell 1}
    {pair -type n -w 1 -l 0.5 -units 2 -pattern abba -dummies 1 -ring none -dnwell 1}
    {pair -type n -w 0.42 -l 0.5 -units 2 -pattern abba -dummies 1 -ring ntap}
    {pair -type p -w 0.42 -l 0.5 -units 2 -pattern cross -dummies 1 -ring none}
    {pair -type n -w 0.42 -l 0.5 -units 2 -pattern abba -dummies 1 -ring none -dnwell 1}
    {pair -type p -w 2 -l 20 -units 2 -pattern abba -dummies 1 -ring ntap}
    {caparray -w 2 -l 2 -rows 1 -columns 1 -groups {C 1} -dummies 0}
    {caparray -w 30 -l 30 -rows 2 -columns 2 -groups {A 2 B 2} -dummies 0}
    {caparray -w 10 -l 10 -rows 3 -columns 3 -groups {Cf 4 Cinj 1} -dummies 1}
    {caparray -w 2 -l 5 -rows 3 -columns 4 -groups {C 12} -dummies 1}
    {caparray -w 4 -l 2 -rows 5 -columns 5 -groups {A 8 B 8 C 4 D 5} -dummies 1}
}
