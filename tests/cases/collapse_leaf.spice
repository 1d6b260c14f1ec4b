** a differential pair with parallel devices for the collapse step
.subckt pair inp inn outp outn vbn vdd vss
*.PININFO inp:B inn:B outp:B outn:B vbn:B vdd:B vss:B
Nin1 outn inp tail vss nmos_slvt l=20n nfin=4 asej='4*27n*54n' adej='4*27n*54n' psej='4*2*(27n+54n)' pdej='4*2*(27n+54n)'
Nload1 outn outn vdd vdd pmos_slvt l=20n nfin=4 asej='4*27n*54n' adej='4*27n*54n' psej='4*2*(27n+54n)' pdej='4*2*(27n+54n)'
Nin2 outn inp tail vss nmos_slvt l=20n nfin=4 asej='4*27n*54n' adej='4*27n*54n' psej='4*2*(27n+54n)' pdej='4*2*(27n+54n)'
Nload2 outn outn vdd vdd pmos_slvt l=20n nfin=4 asej='4*27n*54n' adej='4*27n*54n' psej='4*2*(27n+54n)' pdej='4*2*(27n+54n)'
Nin3 outp inn tail vss nmos_slvt l=20n nfin=4 asej='4*27n*54n' adej='4*27n*54n' psej='4*2*(27n+54n)' pdej='4*2*(27n+54n)'
Nin4 outp inn tail vss nmos_slvt l=20n nfin=4 asej='4*27n*54n' adej='4*27n*54n' psej='4*2*(27n+54n)' pdej='4*2*(27n+54n)' m=2
Nload3 outp outp vdd vdd pmos_slvt l=20n nfin=4 asej='4*27n*54n' adej='4*27n*54n' psej='4*2*(27n+54n)' pdej='4*2*(27n+54n)'
Nload4 outp outp vdd vdd pmos_lvt l=20n nfin=4 asej='4*27n*54n' adej='4*27n*54n' psej='4*2*(27n+54n)' pdej='4*2*(27n+54n)'
Ntail1 tail vbn vss vss nmos_slvt l=20n nfin=8 asej='8*27n*54n' adej='8*27n*54n' psej='8*2*(27n+54n)' pdej='8*2*(27n+54n)'
Ntail2 vss vbn tail vss nmos_slvt l=20n nfin=8 asej='8*27n*54n' adej='8*27n*54n' psej='8*2*(27n+54n)' pdej='8*2*(27n+54n)'
Ntail3 tail vbn vss vss nmos_slvt l=20n nfin=8 asej='8*27n*54n' adej='8*27n*54n' psej='8*2*(27n+54n)' pdej='8*2*(27n+54n)'
C1 outp vss '1f*cap_scale' m=1
C2 outn vss '1f*cap_scale' m=1
.ends
