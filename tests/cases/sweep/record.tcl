{D CLK setup_rising rise_constraint} {seen {index_1 {} index_2 {}}}
{D CLK setup_rising fall_constraint} {seen {index_1 {8.66025e-10 6.580370e-10} index_2 {2e-10}}}
{D CLK hold_rising rise_constraint} {seen {index_1 {} index_2 {}}}
