iq: a bench of comments alone
* the deck was cut off here, so ngspice would run the netlists and no analysis
