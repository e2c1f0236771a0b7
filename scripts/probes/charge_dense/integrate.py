# VDDIO and ground shares of the driver-off capacitance at 49 biases (48ths of Vcc, tt), and the charge
# integrated by the trapezoid rule on every bias and on every fourth bias (the twelfths the project uses).
import numpy as np
w=2*np.pi*1e7; vcc=3.3
rows=[]
for k in range(49):
    hdr=open(f'ac_{k:02d}.txt').readline().split(); d=np.loadtxt(f'ac_{k:02d}.txt',skiprows=1)
    # wrdata writes real and imaginary parts of each vector
    names=hdr[1:]; vals=d[1:]
    im={n:vals[2*j+1] for j,n in enumerate(names[::2])}
    cv=sum(im[f'i({n})'] for n in ['vvddio','vvddio_q','vvdda','vvswitch'])/w
    cp=-im['i(vpad)']/w
    rows.append((vcc*k/48,cv,cp-cv,cp))
r=np.array(rows)
for v,cv,cg,cp in r[::1]: print(f'{v:6.4f} V  C to VDDIO {cv*1e15:9.2f} fF  to ground {cg*1e15:9.2f} fF  total {cp*1e15:8.2f} fF')
def q(v,c): return np.concatenate([[0],np.cumsum(0.5*(c[1:]+c[:-1])*np.diff(v))])
for name,idx in [('48ths',slice(None)),('12ths',slice(None,None,4))]:
    qv=q(r[idx,0],r[idx,1]); qg=q(r[idx,0],r[idx,2])
    i165=list(r[idx,0]).index(r[24,0])
    print(f'{name}: Q to VDDIO at 1.65 V {qv[i165]*1e15:.1f} fC, at 3.3 V {qv[-1]*1e15:.1f} fC;  Q to ground at 1.65 V {qg[i165]*1e15:.1f} fC, at 3.3 V {qg[-1]*1e15:.1f} fC')
