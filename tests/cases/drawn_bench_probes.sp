probe case: a bench that reads two devices
Vdd vdd 0 3.3
.control
save all
+ @n.xdut.xa.nsg13_hv_nmos[vds] @n.xdut.xa.nsg13_hv_nmos[vdss]
op
let offset = v(x1) - v(y)
* vds - vdsat of the copies
let margins = vector(2)
let margins[0] = @n.xdut.xa.nsg13_hv_nmos[vds] - @n.xdut.xa.nsg13_hv_nmos[vdss]
let margins[1] = @n.xdut.xb.nsg13_hv_nmos[vds] - @n.xdut.xb.nsg13_hv_nmos[vdss]
let worst = vecmin(margins)
set worst = "$&worst"
print offset margins
if $worst > -1
  echo "worst_v = $worst"
end
echo "offset_v = $&offset"
.endc
.end
