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
    {pair -type p -w 24.71 -l 7.315 -units 34 -pattern abba -dummies 3 -ring ntap}
    {pair -type n -w 25.37 -l 16.475 -units 50 -pattern abba -dummies 1 -ring ptap}
    {mirror -type n -w 1 -l 1 -ratio {1 4 4} -rows 1 -dummies 1 -ring ptap}
    {mirror -type p -w 2 -l 1 -ratio {2 2} -rows 2 -dummies 1 -ring ntap}
    {mirror -type p -w 0.42 -l 0.5 -ratio {1 2} -rows 1 -dummies 1 -ring none}
    {mirror -type n -w 10 -l 4 -ratio {4 8 4} -rows 2 -dummies 2 -ring ptap}
    {mirror -type p -w 5 -l 0.5 -ratio {1 2 2 2} -rows 1 -dummies 1 -ring ptap}
    {mirror -type n -w 1 -l 20 -ratio {2 4} -rows 2 -dummies 1 -ring ptap}
    {mirror -type n -w 1 -l 0.5 -ratio {2 2 2} -rows 2 -dummies 1 -ring ntap}
    {dnwell -group {mirror -type n -w 1 -l 1 -ratio {1 2} -rows 1 -dummies 1 -ring ptap} -ringnet DVDD}
    {dnwell -group {pair -type n -w 1 -l 0.5 -units 2 -pattern cross -dummies 1 -ring ptap} -ringnet DVDD}
    {resarray -w 0.35 -l 0.51 -units 1 -groups 1 -connect series -dummies 1}
    {resarray -w 5.73 -l 50 -units 2 -groups 1 -connect parallel -dummies 1}
    {resarray -w 1.41 -l 10 -units 4 -groups 1 -connect series -dummies 1}
    {resarray -w 1.41 -l 10 -units 4 -groups 2 -connect parallel -dummies 2}
    {resarray -w 2.85 -l 5 -units 2 -groups 2 -connect series -dummies 1}
    {resarray -w 0.35 -l 2 -units 2 -groups 3 -connect parallel -dummies 1}
    {resarray -w 0.35 -l 20 -units 7 -groups 1 -connect series -dummies 2}
    {resarray -w 0.69 -l 4 -units 16 -groups 4 -connect series -dummies 4}
    {caparray -w 2 -l 2 -rows 1 -columns 1 -groups {C 1} -dummies 0}
    {caparray -w 30 -l 30 -rows 2 -columns 2 -groups {A 2 B 2} -dummies 0}
    {caparray -w 10 -l 10 -rows 3 -columns 3 -groups {Cf 4 Cinj 1} -dummies 1}
    {caparray -w 2 -l 5 -rows 3 -columns 4 -groups {C 12} -dummies 1}
    {caparray -w 4 -l 2 -rows 5 -columns 5 -groups {A 8 B 8 C 4 D 5} -dummies 1}
    {caparray -w 29.575 -l 11.045 -rows 9 -columns 3 -groups {Cb 20} -dummies 0}
}
