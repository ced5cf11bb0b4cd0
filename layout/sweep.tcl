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
}
