# Compare every playback time point with the written tables (linear interpolation),
# not only the written rows as src/round_trip.rs does.
import os, sys, numpy as np
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__))); from ibs_tables import waveforms
B = os.environ.get('BUILD', 'build')
VCC={0:3.3,1:2.97,2:3.63}
for model in ['strong_fast','strong_slow','weak_pullup','open_drain_low']:
    w=waveforms(f'{B}/ibis/{model}.ibs')
    fixtures={}
    for x in w:
        vf=[h for h in x['hdr'] if h.startswith('V_fixture =')][0]
        key='gnd' if float(vf.split('=')[1])==0 else 'vcc'
        fixtures.setdefault(key,{})[x['kind']]=x
    for col,cname in enumerate(['typ','min','max']):
        for fx,ed in fixtures.items():
            d=np.loadtxt(f'{B}/round_trip/{model}/{cname}_{fx}/{cname}_{fx}.txt',skiprows=1)
            t,v,i=d[:,0],d[:,1],-d[:,2]
            deck=open(f'{B}/round_trip/{model}/{cname}_{fx}/deck.sp').read()
            import re
            tr=float(re.search(r't_rise=(\S+)',deck).group(1)); tf=float(re.search(r't_fall=(\S+)',deck).group(1))
            worst=[]
            for kind,at in [('[Rising Waveform]',tr),('[Falling Waveform]',tf)]:
                x=ed[kind]; r=np.array(x['rows']); c=np.array(x['comp'])
                m=(t>=at)&(t<=at+r[-1,0])
                tw=t[m]-at
                ev=np.abs(v[m]-np.interp(tw,r[:,0],r[:,1+col]))
                ei=np.abs(i[m]-np.interp(tw,c[:,0],c[:,1+col]))
                # at rows only
                evr=np.abs(np.interp(r[:,0]+at,t,v)-r[:,1+col]).max()
                eir=np.abs(np.interp(c[:,0]+at,t,i)-c[:,1+col]).max()
                k=ev.argmax(); ki=ei.argmax()
                print(f'{model:15s} {cname} {fx} {kind[1:8]:8s} V dense {100*ev.max()/VCC[col]:6.3f}% of Vcc at {tw[k]*1e9:8.3f} ns (rows {100*evr/VCC[col]:6.3f}%)  I dense {ei.max()*1e3:7.3f} mA at {tw[ki]*1e9:8.3f} ns (rows {eir*1e3:6.3f} mA)')
