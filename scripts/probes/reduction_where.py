# Where the written [Composite Current] misses the transistor VDDIO current, and whether that current
# alternates in sign from sample to sample (trapezoidal ringing) there.
import os, sys, re, numpy as np
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__))); from ibs_tables import waveforms
B = os.environ.get('BUILD', 'build')
model,col,fx,kind=sys.argv[1],int(sys.argv[2]),sys.argv[3],sys.argv[4]
corner=['tt','ss','ff'][col]
x=[w for w in waveforms(f'{B}/ibis/{model}.ibs') if w['kind']==f'[{kind} Waveform]' and (float([h for h in w['hdr'] if h.startswith('V_fixture =')][0].split('=')[1])==0)==(fx=='gnd')][0]
c=np.array(x['comp']); r=np.array(x['rows'])
deck=open(f'{B}/runs/{model}/{corner}/deck.sp').read()
delay,tr,width=[float(v) for v in re.findall(r'alter @vout\[pulse\] = \[ 0 [1-9]\S+ (\S+) (\S+) \S+ (\S+)',deck)[0]]
at=delay+tr/2+(0 if kind=='Rising' else width+tr)
f=f'{B}/runs/{model}/{corner}/edges_{fx}.txt'; hdr=open(f).readline().split(); D=np.loadtxt(f,skiprows=1)
T=D[:,0]-at; I=-sum(D[:,hdr.index(f'i({n})')] for n in ['vvddio','vvddio_q','vvdda','vvswitch'])
m=(T>=0)&(T<=c[-1,0]); t=T[m]; i=I[m]
e=np.abs(i-np.interp(t,c[:,0],c[:,1+col])); k=e.argmax()
scale=max(np.abs(i).max(),1e-4)
print(f'worst {1e3*e[k]:.3f} mA = {100*e[k]/scale:.2f}% of {1e3*scale:.3f} mA at {t[k]*1e9:.4f} ns')
lo=max(k-8,0)
for j in range(lo,min(k+9,len(t))):
    print(f'  {t[j]*1e9:10.4f} ns  I {1e3*i[j]:8.4f} mA   table {1e3*np.interp(t[j],c[:,0],c[:,1+col]):8.4f} mA')
d=np.diff(i); flips=np.sum(np.sign(d[1:])*np.sign(d[:-1])<0)
print('sample-to-sample slope reversals in span:',flips,'of',len(d)-1)
