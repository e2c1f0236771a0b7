# Playback round trip against the transistor pad's own edge run, at every time point of the
# playback inside each written waveform's span (pad voltage and VDDIO terminal current).
import os, sys, re, numpy as np
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__))); from ibs_tables import waveforms
B = os.environ.get('BUILD', 'build')
VCC={0:3.3,1:2.97,2:3.63}; CORNER=['tt','ss','ff']; WINDOW={'strong_fast':300e-9,'strong_slow':500e-9,'weak_pullup':400e-9,'open_drain_low':300e-9}
def transistor(model,corner,fx):
    f=f'{B}/runs/{model}/{corner}/edges_{fx}.txt'
    hdr=open(f).readline().split(); d=np.loadtxt(f,skiprows=1)
    t=d[:,0]; v=d[:,hdr.index('v(pad)')]
    i=-sum(d[:,hdr.index(f'i({n})')] for n in ['vvddio','vvddio_q','vvdda','vvswitch'])
    return t,v,i
for model in sys.argv[1:]:
    deck=open(f'{B}/runs/{model}/tt/deck.sp').read()
    pw=[float(x) for x in re.findall(r'alter @vout\[pulse\] = \[ 0 1.8000000000e0 (\S+) (\S+) \S+ (\S+)',deck)[0]]
    delay,tr,width=pw
    window=width+tr
    w=waveforms(f'{B}/ibis/{model}.ibs')
    fixtures={}
    for x in w:
        vf=[h for h in x['hdr'] if h.startswith('V_fixture =')][0]
        fixtures.setdefault('gnd' if float(vf.split('=')[1])==0 else 'vcc',{})[x['kind']]=x
    for col,cname in enumerate(['typ','min','max']):
        for fx,ed in fixtures.items():
            d=np.loadtxt(f'{B}/round_trip/{model}/{cname}_{fx}/{cname}_{fx}.txt',skiprows=1)
            t,v,i=d[:,0],d[:,1],-d[:,2]
            rd=open(f'{B}/round_trip/{model}/{cname}_{fx}/deck.sp').read()
            tr_=float(re.search(r't_rise=(\S+)',rd).group(1)); tf_=float(re.search(r't_fall=(\S+)',rd).group(1))
            T,V,I=transistor(model,CORNER[col],fx)
            for kind,at,at_tr in [('[Rising Waveform]',tr_,delay+tr/2),('[Falling Waveform]',tf_,delay+window+tr/2)]:
                r=np.array(ed[kind]['rows']); span=r[-1,0]
                m=(t>=at)&(t<=at+span); tw=t[m]-at
                ev=np.abs(v[m]-np.interp(tw+at_tr,T,V)); ei=np.abs(i[m]-np.interp(tw+at_tr,T,I))
                k=ev.argmax(); ki=ei.argmax()
                print(f'{model:15s} {cname} {fx} {kind[1:8]:8s} V vs transistor {100*ev.max()/VCC[col]:6.3f}% of Vcc at {tw[k]*1e9:8.3f} ns   I vs transistor {ei.max()*1e3:7.3f} mA at {tw[ki]*1e9:8.3f} ns')
